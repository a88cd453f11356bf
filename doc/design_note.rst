Design note
===========

This note explains what the netlists and benches of luzdeltasigma cannot say on their own. The figures
that the blocks reach are in the README's results table, and the findings of the design reviews are in
``design_review.rst``.

Integrator 1
------------

OTA1 is a folded-cascode first stage with a class-A output and Miller compensation. Its offset sets a
line of the trim budget, so every device that can add one is long: the input pair (500u/1.6u), the
fold sources (2 um) and the sinks (6 um). The fast common-mode loop drives the input pair's tail instead
of a part of the fold sources, which takes its mismatch out of the differential path, and a slow loop
trims the fold current. The fixed fold sources carry less than the sinks, so with the pair off the first
stage pulls its outputs down and the integrator cannot lock at a rail in reset. The price is a slow
start-up: the first cut reached vcm only 0.9 us to 1.5 us after power-up. Cslow (3.4 pF) now goes to
avss and the slow tail is 5.9 uA, so the drawn block settles within 240 ns of the supply ramp and the
benches release rst_n at 600 ns.

At the top level the bias arrives from the reference, and the output stage's sinks, which mirror ibias
directly, turn on before the fold sinks, which wait for vbp and vbn. The outputs then fall to avss, and
because integrator 1 is a follower in reset the input pair goes off with them. The tail bypass (two
80u/1.3u devices with their gates on vcm) carries the tail current into the fold in that state, and the
vbp leg runs at 30 uA so that the fold sinks follow ibias within about 50 ns. With the bypass at half that
size the outputs sat at avss for 150 ns of the power-up at slow_cold (failure note "Integrator 1 latched
at avss during power-up"). The vcm divider in the reference runs at 25 kOhm a side for the same reason,
because the gates on vcm pulled it 50 mV off during that swing.

C1 is 200 units of one MIM per side at the nominal value (152 fixed, 3 for the half step, 6, 12, 24 and
48 for the bits), and R1 is four rppd segments per side. The reset switch closes through a 1.6 kOhm
resistor, because a bare switch left OTA1 with 30 to 35 deg in the reset network at fast_cold.

The layout (``layout/integrator1.py``, ``doc/integrator1_layout.png``) is a block of 359 um by 421 um.
It is a stack of stripes, each a row of devices above its own routing channel, in which every net has a
Metal3 track. A net that several channels carry is joined by a Metal4 spine in a column on the block's
left edge. The stripes hold, from the top:

#. C1, with the trim, half-step and reset switches in a row under it (the positive side's on the left)
   and Cslow and the sense capacitors beside it.
#. OTA1's output stage: the cascodes, the class-A devices, Rc and the Miller capacitors. Keeping them
   together keeps o1 and the outputs off the long tracks, and left OTA1's phase margin where the
   earlier one-row layout had it (59.5 deg at fast_cold).
#. The other PMOS, the input pair, the other NMOS, and R1 with the sense resistors.

Both sides of C1 share one array of 25 by 20 units inside a ring of dummy units, so the array is 27 by 22
units at a pitch of 5.5 um. Rows alternate between the sides in the order p, n, n, p, so both sides
have the same centroid. A unit's top plate can only be reached through TopMetal1, which is too coarse to
run between units, so every row holds at most two runs of units. Each run is joined by a TopMetal1 bar
to its group's bus on its own side of the array, and each row's bottom plates are joined on Metal5 and
reach their side's Metal4 spine under the array. Every row has a point image (row r and row 19 - r of the
same side, reflected left to right), so every group shares the array's centre. The exception is the half
step, whose third unit sits alone near the left edge. The runs of the positive side, from the outside in,
are:

.. list-table::
   :header-rows: 1

   * - Row pair
     - Left run
     - Right run
   * - 1
     - t0, 3 units
     - fixed, 22 units
   * - 2
     - t2, 12 units
     - fixed, 13 units
   * - 3
     - t3, 24 units
     - half step, 1 unit
   * - 4
     - t1, 6 units
     - fixed, 19 units
   * - 5
     - 2 spare units, then the half step's third unit
     - fixed, 22 units (3 spare units at the image's end)

The negative side takes the same pairs in the order 2, 3, 4, 5, 1, so that on both sides t2 lies next
to t3 and t1 next to the fifth pair, and the groups couple alike to their neighbours.

Dummy units are real MIM units with both plates on one net, so LVS drops them as shorted devices. The
top and bottom rows of the ring are on avss, and the units at a row's ends are on the bar that runs over
them.

The input pair is one diffusion of 82 fingers of 10 um. Two-finger units share a drain strip and
follow ABBA order, with a dummy finger at each end whose gate and outer strip are on the tail. Every
source strip is therefore shared by two fingers, so each device's as and ps in the schematic (76 um2 and
415.2 um) equal its ad and pd. M1's gates are contacted above the diffusion and M2's below, each on its own
Metal1 bus. R1's segments are drawn in the order p1, n1, n2, p2, p3, n3, n4, p4 between two dummy
segments on avss, and each 192 um sense resistor is folded into six segments in series, which LVS
merges back into one.

The kit's latch-up rules allow no part of a diffusion more than 20 um from its tie. Each NMOS has a
substrate tie on its left. Where the diffusion's far corner would lie more than 18 um from that tie, a
tie strip also runs along the diffusion's bottom. These are the input pair (XM1, XM2), its tail XM0, the
bias diode XMb8, the folding sinks XM7 and XM8, and the output stage's sinks XM13 and XM14. The pair's
strip runs beside the Metal1 bus of M2's gates, which gives vgn about 10 fF more than vgp to avss in the
extraction; a second strip above M1's bus, which evened this out, stopped the tone bench (failure note
"Tone bench stopped by a second tie strip over the input pair"). Each PMOS group has NWell ties at both
ends of every device, and a PMOS whose fingers span more than 36 um is drawn as two halves in parallel.

Magic extracts each finger and each MIM unit as a device of its own, which made the extracted netlist
six times as costly as the schematic, so ``scripts/merge_fingers.py`` merges the fingers of one device
back into one multi-finger device with the summed junction areas, and integrator1's configuration signs
off on that netlist. ``scripts/layout_png.py`` draws the picture from the GDS.

Integrator 2
------------

OTA2 has the same topology as OTA1. In reset, a switch and a 5.0 kOhm resistor Rr close across C2
alone and Rz stays in the loop, so OTA2's feedback factor in reset is about 0.33. Shorting C2 and Rz
together made OTA2 a follower, which rang at 300 MHz through every search. In reset, integrator 2 is an
inverting amplifier with a gain of about 1.9 from integrator 1, so x2 clips near a rail during the
search, which is harmless because the quantizer reads integrator 1 then. The DACs stay off until the
release, because DAC2's current through Rr would otherwise leave C2 charged. C2 is built from 200 units
of 2.46 fF at nominal, and each unused trim capacitor is parked at zero volts by a small switch, because a
floating array node stopped every operating point.

OTA2's finite gain-bandwidth lengthens integrator 2's time constant by 1/wu, its inverse unity-gain
frequency in radians. To ramp at a slope S the amplifier needs S/wu across its inputs, which the virtual
ground takes from the drive across R21. This is 0.71 ns of the nominal 6.5 ns at tt, 0.52 ns at
fast_cold and 0.99 ns at slow_hot, so the tone bench's R21 C2 reads 8 % to 16 % above the product of
the passives, and the loop's w21 is about 2.16 rather than 2.4 at tt. R21 and C2 themselves are within
0.03 % of nominal (failure note "Second integrator's time constant off centre").

OTA2's slow common-mode pair is 1u/4u. At 0.5 um it needed 0.50 V of gate drive at slow_hot, its tail
source was left with 38 mV, and the common mode sat 6.2 mV above vcm, which the start-up row counted as
unsettled. Twice that width took the common-mode margin at slow_fastrc to 41.7 deg.

DACs and quantizer
------------------

Each DAC unit is an rppd-degenerated NMOS source under an NMOS cascode, steered by a pair of switches
in triode. The common-mode sources are degenerated PMOS devices without a cascode. Every source keeps
running while the DAC is off, and its current then goes to a dump node at avdd/2, so enabling the DAC
is only a switch change of 2 ns to 5 ns.

Headroom sets the sizes. With the outputs at vcm, 0.54 V at 1.08 V, a unit has to fit its degeneration,
the vdss of the source and of the cascode, and the switch drop. PSP gives each device about 0.13 V of
vdss at slow_hot even in weak inversion, so the degeneration drops 0.17 V where the first cut dropped
0.28 V, and the source fingers are 9.6 um by 8 um instead of 4.8 um by 16 um at the same area. The
DAC's bias input is the cascode gate line. The reference's 10 uA flows through Rsh into a cascoded
diode, so the line sits about 0.19 V above the unit gates and follows them over process and
temperature. The sources keep at least 28 mV above their vdss (slow_hot) and the cascodes at least
18 mV (fast_hot_low). The diode and the PMOS bias copy have cascodes of their own, so they copy the
units at the units' drain voltage.

A unit's output resistance went from 3.1 MOhm to 32 MOhm at tt. An output's resistance, 0.8 MOhm at
code 4, is now set by its CM source, which does not change with the code.

The smaller degeneration has two costs. The Vt mismatch of a source reaches its current as dVt over
the degeneration voltage, so at the same gate area the unit error grew from a sigma of about 0.05 %
to 0.081 % (20 samples at tt). The noise bench rose by about 3 uVrms at every corner, to 51.7 uVrms
at slow_hot. The bias lines settle 1.7 us to 2.5 us after the supply ramp, sooner than the first cut's
but well after the trim search starts at 600 ns (failure note "DAC bias lines settle after the trim
search starts"). The DAC is off during the search, so this does not reach integrator 1. In the tone run at tt, integrator 2's differential peak rose from
0.524 V to 0.568 V and the headroom fell from 336 mV to 314 mV, and the run took 2.91 s of CPU a cycle
against 2.74 s with the first cut's DAC (both runs on one machine at the same time). Any change in the
loop gives another bitstream, so one run per design cannot tell how much of the larger peak is the DAC's.

The figures above come from ``signoff sim signoff/luzdeltasigma.toml BENCH --corner X`` for the dac,
noise and tone benches on the netlist of commit 961536c, the first cut's from the same tone bench with
the netlist of commit 5d124a7, and the unit error from a scratch configuration that asks 20 mismatch
samples of the dac bench's ``unit_error_pct``. The output resistances come from a scratch AC run of each
DAC fed by the reference at code 0 and code 7.

The quantizer subtracts each threshold in a current-biased resistor string on each input, so every
comparator trips at zero differential with its inputs at vcm. In trim mode the input switch puts
integrator 1 on the strings, and the top comparator's trip point is then the whole chain from vref to
the comparator, which the threshold bench measures under mismatch.

Trim
----

The tester drives 80.4 mV differential into R1 and holds ``trim`` high. The logic resets C1 for four
cycles, releases it and lets integrator 1 ramp for 16 cycles. If the ramp passes the top threshold
(3Δ, 428.6 mV) by the 16th rising edge, the RC is below nominal and the trial bit stays set. Four bits,
MSB first, take 84 cycles. During the search the half step (1.5 % of C1, three units of C_nom/200) is
disconnected, so the truncating search leaves the conversion capacitor within ±1.5 % of the RC that the
search saw instead of between -3 % and 0.

After the search comes a verify step at the final code with the half step in: C1 is reset and released
once more, and the top comparator is read for the 15th and the 17th edge. A part whose ramp crosses 3Δ
between them has its RC within (15/16, 17/16) of the search's own target, and ``pass`` is set with
``done``. Because the verify step shares the input, OTA1 and the comparator with the search, their
offsets move both together. So ``pass`` catches a code at the end of its range and gross faults, and the
±6 % itself is held by the budget below.
The same step runs alone when ``trim`` and ``load`` are both high after reset: the stored code is loaded
and verified, which lets the tester screen a part again at another temperature. The benches measure the
RC error on the ramp of this step (``luzds/trim.py``), so the figure comes from the integrator that was
searched, at the code it found, with the capacitor that it converts with.

Integrator 2 takes the same code. Its R21 C2 is measured in the tone bench on a copy of integrator 2
released after the search with a small DC input, because integrator 2 itself stays in reset until
conversion.

Trim budget
~~~~~~~~~~~

The RC error after trim must stay within ±6 % at every corner and over temperature from a 27 C trim.
Offsets of the random parts add by root sum of squares, the rest adds directly.

.. list-table::
   :header-rows: 1
   :widths: 60 18 22

   * - Part
     - Allowance
     - Held by
   * - Search residual (truncation with the half step)
     - ±1.5 %
     - the code step
   * - OTA1 input offset, 1 mV at 3σ (1.24 % on the input, 0.23 % as the ramp's starting value)
     - ±1.5 %
     - row ``ota1_offset``
   * - Top threshold, 8 mV at 3σ (comparator, ladder, reference and input switch, 4.3 mV a per cent)
     - ±1.9 %
     - row ``threshold_top``
   * - OTA1's ramp lag over the corners, around the value that the centring at tt takes out
     - ±0.3 %
     - ``tone.rc_error_pct`` at every corner
   * - drift after a 27 C trim (first cut's integrator, tt)
     - +1.7 %, -1.1 %
     - ``make trim-mismatch``
   * - Random parts by root sum of squares
     - ±2.4 %
     - 
   * - Total
     - ±5.9 %
     - of ±6 %

OTA1's ramp lag makes the search see a slightly larger RC than the conversion has, about 1 %. The unit
capacitor is sized with this lag included, so the lag is part of the centring and not of the budget.
The search lands on code 7 at tt on the schematic and on code 6 with integrator1 as drawn, because the
drawn wiring adds about 100 fF across each side of C1. Code 8 is not the aim. With integrator1 as
drawn, slow_hot already lands on code 0 (+1.7 %) and fast_cold on code 15 (+2.6 %), so the corners use
the whole range, and tt sits between them. A part beyond either end keeps the end code, whose error
grows by 3 % a code. The comparator's own locked rows allow 15 mV, which would overrun
the budget, so the tighter project row on the whole threshold is what holds it.

Where the budget stands: OTA1's offset is inside its line (sigma about 0.25 mV at slow_cold, so
3 sigma near 0.74 mV, and -0.48 mV to +0.54 mV in the 20-sample rows of CI run F), but the whole
top threshold spreads from -11.0 mV to +8.8 mV at 3 sigma at slow_cold
(sigma 3.3 mV, scratch run) with a reference that was tried and taken back, still over its 8 mV.
With the reference as built the CI run of 6170006 gave -20.0 mV to +17.8 mV (sigma 6.3 mV), and the sum
reaches about 8.3 %. The comparator alone takes 6.6 mV at 3 sigma, so the ladder's mirrors and the
reference both need to improve (failure note "Top threshold spread three times the trim budget"). The row ``threshold_top``
and the trim mismatch runs stay open until then.
