DAC bias lines settle after the trim search starts
=================================================

The trim search starts when rst_n is released, 600 ns after the supply ramp begins, and the DAC bias
lines should then be within 1 % of their final levels. The dac bench measures this since commit 961536c:
it ramps the supplies, vref and ibias from zero over 100 ns, with both DACs fed by the reference, en
low and code 0 as in trim mode, and prints ``settle_bias_ns``, the last time that any bias line of
either DAC (the cascode line at the bias input, vbn, vbp and the dump node) is more than 1 % from its
trim-mode operating point. Neither the cascoded DAC nor the first cut's DAC comes near 600 ns.

==============  =========================  ==========================
Corner          Cascoded DAC (961536c)     First cut's DAC (5d124a7)
==============  =========================  ==========================
tt              1993 ns                    over 3000 ns
slow_cold       2303 ns                    over 3000 ns
slow_hot        2453 ns                    2593 ns
fast_cold       1651 ns                    over 3000 ns
==============  =========================  ==========================

The cascoded figures come from ``signoff sim signoff/luzdeltasigma.toml dac --corner X``. The first
cut's came from a scratch copy of the same deck with the first cut's netlist, whose 3 us transient
ended with DAC1's line still about 1 % low at three corners (0.568 V against 0.574 V at tt).

The slow line is vbn. It carries the gates of seven unit sources, the PMOS bias copy and the diode,
about 7200 um2 of gate in DAC1, and in the start-up run it rises at 0.5 V/us on the reference's 10 uA,
so it behaves as about 20 pF. The reference's outputs only come up some 250 ns after the ramp starts.
Slewing the line to its 0.38 V then takes about 0.76 us by itself, and near the end the line settles
on the degenerated diode, about 20 kOhm, with a time constant of some 400 ns. vbp and the dump node
follow vbn through the PMOS bias copy and the current balance of the units against the CM sources. The
source area is set by matching, so the line cannot be made much smaller.

Tried in a scratch run at slow_hot: unit, diode and copy fingers of 19.2 um by 4 um instead of 9.6 um
by 8 um, at the same area and deeper in weak inversion. vbn then settled at 1.59 us instead of 2.04 us,
but vbp and the dump node still took 1.9 us to 2.2 us, so the change was not kept.

Meeting 600 ns needs some 30 uA per DAC during start-up and a driver of the line with an output
resistance of a few kOhm, for example a buffer from a small replica diode whose offset stays well under
the 2 mV that moves the unit current by 1 %. Until then the DAC is fully off while its lines settle
(``off_na`` at most 0.022 nA at every corner and crossed corner), so the late lines do not reach
integrator 1 during the search. The conversion starts 2.29 us after the ramp (the release plus 108
cycles), when the lines are within 1 % at tt and fast_cold but still 10 ns and 160 ns short of it at
slow_cold and slow_hot.
