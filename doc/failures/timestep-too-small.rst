Top-level transients stopped with "timestep too small"
======================================================

After OTA2's slow common-mode capacitor was halved, the tone bench stopped at slow_hot (146 ns) and at
slow_cold (600 ns) with "timestep too small", and with a 0.7 pF capacitor it stopped at tt (69 ns). The
circuit was the same that had run at all four corners before, so the failure follows the numerics of
the start-up, not a fault of the design.

Fix: the transient benches add ``rshunt=1e12`` to gear with ``reltol`` = 1e-3 and KLU. A 1 TOhm shunt
on every node changes no current by more than a picoampere. With it the first 700 ns of the tone bench
ran at all four corners, as did the trapezoidal method, which was not taken because gear is the
method that the kit's models are known to need here.

The conversion deck stopped the same way under trap in the CI run of 6170006, at 1.07 us, while OTA1
was still starting up, and went back to gear for a while. With OTA1's faster start-up and the release at
600 ns, a whole conversion at tt ran under trap (scratch run on commit f75e8fa, 40 CPU-minutes), so the
deck uses the shared trap setting again.
