Trim search started before the biases settled
=============================================

The trim bench released rst_n 100 ns after the supply ramp, so the search began at 208 ns. After OTA2's
common-mode integrator was made faster, the same bench found code 8 at slow_cold and slow_hot (RC errors
of +23 % and +27 %), while the tone bench, which waits 1 us, found code 0 at slow_hot with the same
circuit. The first step's decision came while the reference (about 350 ns to settle at the slow
corners) and the common-mode loops were still moving, and the top comparator read integrator 1 high.
Every later step then cleared its bit.

Fix: the trim bench, like the tone and conversion benches, releases rst_n 1 us after the ramp. The
tester's procedure must likewise start the search only once the supplies and biases have settled.
