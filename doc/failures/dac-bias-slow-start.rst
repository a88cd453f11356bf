DAC bias lines settled too slowly after power-up
================================================

Once the DACs were cascoded, a start-up run of the reference with both DACs at tt showed DAC1's vbn
within 1 % of its final 0.338 V only 2.38 us after the supply ramp began, and vcas reached 0.65 V after
about 3 us. At the top level the trim search starts 500 ns after the ramp, so integrator 1's ramp bent
in the first steps and the search ended at code 3 (-11.8 %) where the earlier DAC gave code 6 (-2.4 %).
The conversion at tt then started overloaded, with idac1 moving from 0.44 V to 0.60 V over its first 130
cycles, and reached 55 dB.

The vbn line carries about 20000 um2 of NMOS gate and was charged by the 10 uA from the reference. While
the cascodes are still off, the unit sources sit in triode with no current, so the whole channel hangs
on vbn. Near the end the line settles as one pole, the line's capacitance over the degenerated diode's
transconductance (about I / 0.19 V), which came to about 1.1 us at 10 uA. XCcas was charged by a single
unit current, and vcas can only rise once vbn and then vbp are up.

Change: the reference delivers 40 uA on idac1 and idac2, and each DAC's diode and its resistors are four
times wider, so vbn keeps its value. The vcas driver runs at about 28.6 uA in both DACs (4 units in DAC1,
12 in DAC2). A smaller XCcas was tried and dropped, because 3 pF on DAC2 stretched the enable edge to
11.8 ns at slow_cold. The dac bench now ramps a reference and both DACs and prints settle_bias_ns, the
last time any bias line (vbn, vbp, vcas and dump of both DACs, idac1, idac2) is more than 1 % from its
final value, counted from the start of the ramp.

The wider idac mirrors add gate area on vpb, which cut the reference's phase margin at fast_cold from
67 to 49 deg. Its compensation cap went from 3.0 pF to 3.7 pF, for 55 deg, and the reference bench's
start-up now takes 340 ns to 400 ns. A 4.5 pF cap gave 60 deg but 530 ns at the slow corners.

====================  ================  =========  ==================
Corner                settle_bias_ns    en_on_ns   sat_margin_mv
====================  ================  =========  ==================
tt                    1315              7.9        46.7
slow_cold             2143              8.5        48.5
slow_hot              1516              9.2        27.3
fast_cold             1193              8.3        55.6
====================  ================  =========  ==================

This is still far from 450 ns. With 40 uA the tail of DAC1's vbn has a time constant of about 240 ns at
tt, and vcas, which follows vbp and so vbn, is the last line to settle (about 1.3 us at tt and 2.1 us at
slow_cold). More current alone will not close the gap, because the diode must grow with its current.
DAC1's line holds 80 fingers of units and copies and the diode 1.4 fingers per uA, so the time constant
goes as (80 + 1.4 I) / I and can't fall below the diode's own, about 100 ns. Settling to 1 % takes 4.6
time constants, and the reference itself is up only about 250 ns after the ramp starts. A follower from
vbp that lifts vcas before the sources conduct was also tried. It brought DAC2's vbn in by 0.2 us at tt
and 0.5 us at slow_cold, but DAC1's vbn at tt came later (1.36 us against 0.93 us), so it was not kept.
Meeting 450 ns needs a start-up path that sets vbn to within a few percent before the diode takes over,
or a faster diode than the 8 um sources it copies. Until then the top level must wait for the biases
before it starts the trim search.

Outcome for this cut: a whole-modulator run at tt with the 40 uA bias still found code 7 with -3.6 %
where the same integrator with the first cut's DAC found code 9 with +2.4 %, because the DAC leaks into
integrator 1's virtual grounds while its cascode level comes up. The modulator therefore keeps the first
cut's DAC, which is not cascoded and has settled within the 500 ns that the tester waits, and the
cascoded DAC, with its start-up, stays open in ``signoff/pending``.
