Larger comparator pairs slowed the taps and the solver
======================================================

The top comparator's offset (3.2 mV, 1 sigma at slow_cold) is too large for the trim budget, so its
preamplifier pair was raised from 4 um2 (8u/0.5u). Two versions were tried on the quantizer and
comparator offset benches.

* 16u/1u (16 um2): 2.0 mV (1 sigma, 20 samples at slow_cold), but the quantizer bench at slow_cold
  gave 23.75 mV of history between rising and falling trip points, against 1.5 mV before. The outer
  taps sit 21.4 kOhm from the quantizer inputs and no longer settle within a period after a
  full-scale step. In the loop the same lag would act as excess delay.
* 12u/0.7u (8.4 um2) with the latch input pair at 8u/0.26u and the cross-coupled NMOS pair at
  2u/0.26u: 2.2 mV, and 7.4 mV (rising) and 6.7 mV (falling) at 3 sigma of 30 samples at slow_cold.
  The history grew to 5.5 mV to 12 mV. With reltol = 1e-3 the quantizer bench stopped with
  "timestep too small" at the bias node ibias, at slow_hot with a two-finger pair and at tt with a
  one-finger pair. It ran with reltol = 1e-4, at 2.5 times the CPU time.

Fix: none yet. The comparator keeps its first sizes, because the top-level benches also run at
reltol = 1e-3 and a cell that stops the solver there would stop them too. A larger pair needs a
lower tap impedance or a buffer in front of the outer comparators, and the solver failure needs its
own look first.
