Noise bench operating point
===========================

The noise bench opens the loop, so both integrators need a DC path. Inductors across the feedback
branches gave an operating point with integrator 2 at a rail (x2 at 1.16 V differential) and later no
operating point at all. Bench resistors with poles below 100 Hz (400 MOhm across C1) rail the outputs
with any residual current, and nulling currents found by iteration did not converge at 1 MOhm and above
with the default tolerances, because an error of 0.6 mV at a virtual ground is multiplied by the
stage's DC gain.

Fix: noiseless bench resistors are raised in steps (100 kOhm, 1 MOhm, 10 MOhm across C1, 100 kOhm
across C2 with Rz), with the nulling currents found again at each step, and the operating point is
solved with reltol 1e-6. The bench checks that both outputs end within 50 mV of balance. Below 3.4 kHz the
first stage's gain is held at 1000 instead of growing, so the second stage's noise is counted high there,
which errs on the safe side.
