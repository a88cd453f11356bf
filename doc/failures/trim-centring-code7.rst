Trim search at tt missed code 8
===============================

With C1's unit at 3.87 um (23.08 fF), the trim bench at tt found code 7, with an RC error of +0.10 %
after trim, although a short deck of integrator1 alone (ideal 3 delta threshold read exactly 16
periods after release) put the search's crossing at code 8.25. With the unit at 3.8 um (22.27 fF) the
same bench found code 9 and an RC error of +2.37 %.

Cause: the short deck leaves out the quantizer input switch, the ladder and the comparator's own timing,
which delay the decision by most of one code beyond OTA1's ramp lag. At 3.87 um the crossing lies just
below code 8.

Fix: not made. The unit stays at 3.87 um, which gives the smaller error at tt and leaves more codes
above it for fast_cold. Interpolating the two runs, a unit near 3.84 um (22.7 fF) should land on
code 8 with an error near -1 %, to be confirmed with the trim bench.
