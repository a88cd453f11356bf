Design note
===========

This note explains what the netlists and benches of luzdeltasigma cannot say on their own. The figures
that the blocks reach are in the README's results table, and the findings of the design reviews are in
``design_review.rst``.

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
capacitor is sized so that the search lands on code 8 at tt with this lag included, so the lag is part
of the centring and not of the budget. The comparator's own locked rows allow 15 mV, which would overrun
the budget, so the tighter project row on the whole threshold is what holds it.

Where the budget stands: OTA1's offset is inside its line (3 sigma of 0.55 mV to 0.58 mV in 20-sample
runs), but the whole top threshold gives about 18 mV at 3 sigma at slow_cold, over twice its 8 mV, and
with it the sum reaches about 7.8 %. About 5 mV of that threshold's sigma comes from the vref-to-ladder
chain, so the comparator, the ladder and the reference all need to improve. The row ``threshold_top``
and the trim mismatch runs stay open until then.
