Second integrator's time constant off centre
============================================

The tone bench measures R21 C2 at the code that the search found, on a copy of integrator 2 driven
with 20 mV. In the CI run of 6170006 it read +8.4 % at tt, +10.1 % at slow_cold, +12.2 % at slow_hot
and +6.2 % at fast_cold, against ±6 %.

The tt waveforms show that the ramp's slope itself was low: 2.84 mV/ns over cycles 1 to 5 after the
release, against 3.07 mV/ns for Ts/2.4, and constant from a quarter cycle after the release.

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

Cause
-----

The slope is set by OTA2's gain-bandwidth, not by R21, C2 or the measure. To keep its output ramping
at a slope S, an amplifier of unity-gain frequency wu needs S/wu across its inputs, so the virtual
ground sits a fixed few mV off and takes that much from the 20 mV across R21. For an integrator of time
constant tau this gives tau + 1/wu, with or without Rz in series with C2. With tau = 6.5 ns and OTA2's
223 MHz at tt, 1/wu is 0.71 ns, or +11 %.

We ran the tone bench's copy of integrator 2 alone in a scratch deck (its sources, loads, 20 mV drive
and ramp window, at the code that the tone bench found), then the same deck with OTA2 replaced by an
ideal gain of 1e5. Both on commit 5d124a7, with the GBW of the ota2 bench
(``signoff sim signoff/luzdeltasigma.toml ota2``) on the same commit:

==========  ====  =================  ===============  ======================  =====================
Corner      Code  with OTA2          ideal amplifier  difference in tau       1/(2 pi GBW), ota2
==========  ====  =================  ===============  ======================  =====================
tt          6     +5.42 %            -5.89 %          0.74 ns                 0.71 ns (223 MHz)
slow_cold   1     +6.53 %            -5.44 %          0.78 ns                 0.75 ns (212 MHz)
slow_hot    0     +8.64 %            -7.25 %          1.03 ns                 0.99 ns (160 MHz)
fast_cold   15    +6.20 %            -2.03 %          0.54 ns                 0.52 ns (306 MHz)
==========  ====  =================  ===============  ======================  =====================

The deck with OTA2 gives the tone bench's ``tone.rc2_error_pct`` of run D to 0.01 %, so neither the
rest of the modulator nor the measure adds to it. The virtual ground held 2.1 mV to 2.2 mV
differential at tt through the window (2.9 mV at slow_hot, 1.5 mV at fast_cold). With the ideal
amplifier, R21 C2 at tt code 6 comes out 5.89 % low, where 191 of 203 units predict 5.91 %, so R21 and
C2's array with its switches are within 0.03 % of nominal. The rest of each corner's error is the code
step and where the search centred integrator 1. Other checks in the same deck: 0.2 pF more on each
virtual ground moved tt by 0.01 %, and Cc at 80 % of its area (a faster OTA2) gave +3.44 %. At code 8
at tt the copy reads +11.3 %.

The term 1/wu acts on the loop too, since integrator 2 integrates the same way in conversion, so the
loop's w21 is really about 2.4/1.11 = 2.16 at tt and 2.07 at slow_hot, close to the 2.2 that the loop
preferred above. A shorter R21 restores w21 but leaves the extra delay that the same bandwidth adds
(about 0.12 Ts, see Integrator 2 headroom at -3 dBFS), and the loop with both swung harder, as
above. A trim cannot follow the term either, because it moves from 0.52 ns to 1.03 ns over the corners
(8 % to 16 % of tau).

