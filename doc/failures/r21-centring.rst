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

Fix: R21 and Rz are both 0.923 times their former length (12.0 kOhm and 18.6 kOhm at tt), which
centres R21 C2 on the measured ramp and keeps Rz/R21, the direct path's weight, at 1.551. A tone run
at tt on commit f75e8fa (scratch, schematic) then gave +0.89 %. OTA2's phase margin at fast_cold rose
from 57.5 to 58.9 deg and its reset margin from 52.7 to 54.3 deg.
