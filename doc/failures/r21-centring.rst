Second integrator's time constant off centre
============================================

The tone bench measures R21 C2 at the code that the search found, on a copy of integrator 2 driven
with 20 mV. In the CI run of 6170006 it read +8.4 % at tt, +10.1 % at slow_cold, +12.2 % at slow_hot
and +6.2 % at fast_cold, against ±6 %.

The tt waveforms show that the ramp's slope itself was low: 2.84 mV/ns over cycles 1 to 5 after the
release, against 3.07 mV/ns for Ts/2.4, and constant from a quarter cycle after the release. OTA2's
lag only delays such a ramp, so it is not the cause, as first assumed. The product R21 C2 at the code
found was 8.4 % high. The code at tt is 7, which puts C2 3 % below its code-8 value; the rest was not
traced to R21 or to C2's unit and switches.

A first fix made R21 and Rz both 0.923 times their length (12.0 kOhm and 18.6 kOhm at tt), which
keeps Rz/R21 at 1.551. Tone runs on commit f75e8fa (scratch, schematic) then gave +0.89 % at tt,
+2.49 % at slow_cold and +4.80 % at slow_hot, but the loop swung integrator 2 much harder. At
slow_cold the headroom at -6 dBFS fell from 312 mV to 155 mV (the same deck with the former R21 and
Rz), and a whole conversion at tt (-3 dBFS, code 7) gave 65.6 dB with x2 at 90 mV from the rail,
against 71.2 dB for the first cut. The loop as built is stable with the larger R21 C2 and not with
its nominal value, so the first fix was taken back.

Fix: none yet. The row's reference value is the loop's w21 = 2.4, and the loop prefers about 2.2
with OTA2 as it is. Either the loop's coefficients are set again for the integrator 2 that was
built, or OTA2 becomes fast enough that the nominal value is stable. ``trim_rc2_error`` stays in
``signoff/pending``.
