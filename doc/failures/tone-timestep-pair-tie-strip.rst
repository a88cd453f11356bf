Tone bench stopped by a second tie strip over the input pair
============================================================

The tie strip along the bottom of the input pair runs 0.42 um from the Metal1 bus of M2's gates, so in
the extraction vgn gains 9.6 fF to avss and vgp 0.3 fF. A second strip above the bus of M1's gates, at
the same distance, evened that out: vgp and vgn had 180.9 fF and 185.2 fF to avss, against 171.4 fF and
185.0 fF with the one strip. With it (commit c24f40c) the tone bench at fast_cold stopped with "timestep
too small" at 724 ns, with a singular matrix reported at the ladder tap tp3, and every tone row lost its
fast_cold figure (CI run of c24f40c). With the one strip the same deck ran at all four corners (CI run of
244c80f).

Cause: not found. About 10 fF more on one node in the extraction moved the numerics of the transient, as in
the earlier timestep failures of the tone and trim benches.

Fix: the second strip was taken out again. The 10 fF imbalance between vgp and vgn to avss is about
0.2 % of C1 (200 units of 23 fF a side at nominal), and it is left as it is.
