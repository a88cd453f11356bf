Trim bench stopped by OTA1's slow common-mode capacitor
=======================================================

With OTA1's slow common-mode capacitor hung from vbp, the trim bench stopped at tt at 69 ns into the
supply ramp with "timestep too small". The same capacitor tied to avdd ran past 300 ns in the same deck.

Cause: not found. It follows the numerics of the start-up, as in the earlier timestep failure of the
tone bench.

Fix: the capacitor goes to avdd. M3s and M4s then start off, so the start-up in reset takes 0.9 us to
1.45 us to settle within 10 mV (ota1 bench), against 0.64 us to 1.0 us with the capacitor on vbp.
