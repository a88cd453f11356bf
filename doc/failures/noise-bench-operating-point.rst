Noise bench operating point
===========================

The noise bench opens the loop, so both integrators need a DC path. Inductors across the feedback
branches gave an operating point with integrator 2 at a rail (x2 at 1.16 V differential) and later no
operating point at all. Bench resistors with poles below 100 Hz (400 MOhm across C1) rail the outputs
with any residual current, and nulling currents found by iteration did not converge at 1 MOhm and above
with the default tolerances, because an error of 0.6 mV at a virtual ground is multiplied by the
stage's DC gain.

Fix: noiseless bench resistors of 1 MOhm across C1 and 100 kOhm across C2 with Rz, reached in steps
(100 kOhm first), with the nulling currents found again at each step and the operating point solved
with reltol 1e-5. Steps to 10 MOhm and 400 MOhm did not converge even at reltol 1e-6 and took over ten
minutes. The bench checks that both outputs end within 150 mV of balance, well inside their linear range (the operating point is found to a few millivolts at tt and up to 80 mV at slow_hot). Noise injected at either
virtual ground sees the same transfer as the input, so the resistors change only the referred noise of
the OTAs and of the second stage, and only upwards: below 34 kHz the first stage's gain is held at 100,
so the second stage's noise counts more there than in the closed loop. The poles of these resistors
lie at 34 kHz and 3 MHz, not below 100 Hz as planned, and the figure is conservative for that reason.

Later, every operating point of this bench went through Newton, dynamic and true gmin stepping and source
stepping, all of which failed, before the transient operating point succeeded. At fast_cold the gmin
stepping alone took about 9 minutes of a CI run. The bench now asks for the transient operating point
directly (``optran 0 0 0 100n 10u 0``) and checks its result: both outputs near balance, and the
common modes of both outputs and both virtual grounds near vcm. At fast_cold the run took 69 s and gave
the same figure as before (36.39 uVrms).

With the low-offset OTA1 the transient operating point no longer finished within 40 minutes (CI run of
6170006), and the stepped nulling ops that followed the first one fell back to it. The bench now holds
each integrator with a 1 MH noiseless inductor across its feedback branch again, as first tried, and
reaches the operating point by Newton alone: rshunt of 10 GOhm, up to 1000 iterations and no gmin
stepping. Gmin stepping failed at every corner and source stepping at slow_cold, and the transient
operating point can't charge such inductors. Both outputs now sit within a few microvolts of balance,
so the check was tightened from 150 mV to 20 mV. Each corner takes about 15 s, and the nulling
currents and their stepped resistors are gone. The inductors leave the first stage its full gain in
the band, so the figure is no longer inflated below 34 kHz.

Newton's success here depends on small things. With rshunt at 1 GOhm the CI run of 74e3b39 found no
operating point at slow_cold once the reference was back to its former sizes (the transient fallback
ended with x1 at -1.06 V). Its deck with 10 GOhm and with 100 MOhm converged at all four corners, and
the figures moved by less than 0.1 uVrms between the two.
