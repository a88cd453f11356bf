OTA1 offset over the trim budget
================================

The first cut of OTA1 had an input offset of sigma 0.44 mV at slow_cold in 20 mismatch samples of a
DC operating point (0.43 mV to 0.52 mV in a CI run), against 1 mV at 3 sigma in the trim budget.

Cause: every current source that feeds a fold node adds its own threshold mismatch times its gm over
the pair's gm. Summed from the kit's mismatch parameters, the input pair gave 0.33 mV, the short fast
common-mode sources M3c and M4c (32u/0.3u) 0.31 mV, the fold sinks 0.27 mV and the fixed and slow
sources 0.17 mV together.

Fix: the fast common-mode loop now acts on the tail (M0c), which both halves share, so its mismatch is
common mode only. The fold sources and sinks are long (2 um and 6 um), the sinks have their own bias
diode of the same length, and the pair grew to 400u/1.3u. The same 20-sample run gives sigma 0.19 mV
at slow_cold and tt (3 sigma 0.58 mV). Moving the control to the tail and making the fixed sources
smaller than the sinks also removed the state in which the integrator locked low in reset.
