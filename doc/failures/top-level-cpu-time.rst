Top-level transient cost 8 s a cycle
====================================

The first whole-modulator transient (tone bench, tt, first 350 ns) took 178 s of CPU for 22 cycles,
about 8 s a cycle, with ``reltol`` = 1e-4, the default sparse solver and a 200 ps step limit. At that
rate the 1024-cycle conversion record would take over two hours.

Measured on the same 350 ns, one run at a time:

======================================================  =========
Options                                                 CPU (s)
======================================================  =========
gear, reltol 1e-4, step limit 200 ps                    178
gear, reltol 1e-4, KLU                                  160
gear, reltol 1e-3                                       99
gear, reltol 1e-3, KLU                                  72
gear, reltol 1e-3, KLU, step limit 1 ns                 62
trap, reltol 1e-3, KLU, step limit 1 ns                 50
======================================================  =========

Fix: the transient benches use gear, ``reltol`` = 1e-3 and KLU with a 1 ns step limit. The DACs, which
held 212 of the MOSFETs with an 8-transistor driver per unit, are being reduced. The conversion record
length follows the measured CPU time per cycle.
