OTA1 common-mode margin at the crossed corners
==============================================

OTA1's common-mode loop had 42.7 deg at fast_hot_low (ff, bcs, 1.08 V, 85 C) and 44.7 deg at
slow_fastrc, against 45 deg (``signoff sim sweeps/crossed.toml ota1`` on commit 5d124a7). The larger
input pair of ``ota1-offset-drawn.rst`` took another 2 deg (40.6 deg at fast_hot_low, 44.3 deg at
fast_cold). The margin is measured on a schematic copy of OTA1, so the schematic runs below hold for
the drawn block too.

Cause
-----

The measured loop holds both common-mode loops, and we read the runs below as follows. The sense network (Rs with Cs, loaded by the gates
of Mc1 and Ms1) is a lag network whose pole lies below its zero, and with 0.3 pF sense capacitors
its lag still reached the crossover near 17 MHz. The slow loop crosses a few MHz below the fast one,
and at 85 C with 1.08 V the two lie close enough to eat the margin. Start-up and this margin pull the
same way: a slower slow loop gives margin and a longer start-up.

What was tried (schematic, ``--samples 0``, on the larger pair)
----------------------------------------------------------------

=====================================================  ============  ===========  ==============
change                                                 fast_hot_low  slow_fastrc  startup tt and
                                                       cmfb deg      cmfb deg     fast_cold ns
=====================================================  ============  ===========  ==============
none (500u/1.6u pair, 0.3 pF sense capacitors)         40.6          42.8         226, 192
M0c 6 fingers instead of 7                             40.7          42.5         216, 202
Cs 0.43 pF (17 um)                                     43.0          45.2         233, 219
Cs 0.6 pF (20 um)                                      44.1          46.3         244, 229
Cs 0.86 pF (24 um)                                     44.8          47.0         256, 239
Cs 0.43 pF, Mc1 and Mc2 10u/1u (less fast-loop gm)     41.1          42.5         222, 206
Cs 0.43 pF, Mc1 and Mc2 40u/1u (more fast-loop gm)     42.7          45.2         236, 225
Cs 0.43 pF, Mc0 30 uA                                  43.1          44.8         250, 237
Cs 0.43 pF, Rs 1.5 times longer                        43.6          45.7         250, 239
Cs 0.43 pF, slow tail 5 uA                             45.5          48.4         279, 273
Cs 0.43 pF, slow pair 2u/8u (less slow-loop gm)        48.2          51.3         327, 302
Cs 0.6 pF, slow tail 6.25 uA                           45.3          47.8         267, 251
the same with Cslow 3.5 pF to avss and 0.5 pF to avdd  45.3          47.8         159, 185
=====================================================  ============  ===========  ==============

Every change that bought enough margin also slowed the start-up, unless cmslow started closer to its
rest value. With all of Cslow on avss the supply ramp left cmslow 60 mV low at tt. Splitting
Cslow between the supplies fixed that without touching the loop, since both are AC ground, but the
extra capacitor to avdd made the operating point before the start-up transient at slow_cold fall back
to a transient one (8 of 21 runs), so it was taken back.

Fix
---

The sense capacitors are 0.6 pF (20 um square), the slow tail 5.9 uA and Cslow 3.4 pF, all to avss.
The smaller Cslow brings cmslow up the ramp to near its rest value, and the slower tail keeps the
slow loop's crossover where the 4 pF and 6.25 uA put it. On the drawn block (commit 998948e):

=============  =========  ==========
corner         cmfb deg   startup ns
=============  =========  ==========
fast_hot_low   45.4       185
slow_fastrc    48.0       198
tt             51.2       162
slow_cold      56.2       177
slow_hot       52.6       223
fast_cold      47.8       237
=============  =========  ==========

The crossed figures come from ``signoff sim sweeps/crossed.toml ota1 --corner fast_hot_low,slow_fastrc``,
the others from ``signoff sim signoff/luzdeltasigma.toml ota1 --corner CORNER``. Start-up before was
152 ns to 237 ns over the four signoff corners, and is now 162 ns to 237 ns (157 ns to 259 ns over
the mismatch samples, against 130 ns to 178 ns at slow_cold before). Note that the reset margin at
fast_hot_low, which no row judges there, is 43.6 deg (48.6 deg before), and fast_cold's worst
mismatch sample keeps 56.1 deg of differential margin against 55.
