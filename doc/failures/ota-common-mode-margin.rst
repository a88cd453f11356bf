OTA1 common-mode loop margin
============================

The first cut of OTA1 had 41 deg of common-mode phase margin at tt and 33 deg at fast_cold, against 45.
Its output common mode also sat 25 mV to 91 mV from vcm.

Cause: the output common mode couples through C1 to the input pair, and the NMOS tail's output
conductance (175 uS, gm/gds near 27 at L = 1 um) was as large as the common-mode error amplifier's
transconductance, so a positive common-mode loop inside the OTA stayed closed when the common-mode loop
was broken at the sense ports. The static error came from the error amplifier integrating on the
first-stage output, which leaves any mirror current error as a fixed voltage.

Fix: the error amplifier was doubled to 40 uA with short controlled fold sources, and a slow
common-mode integrator (a 5 uA pair on 2 pF) removes the static error. The margin is now 56 deg to
63 deg over the corners and the error 1.4 mV to 4.8 mV (ota1 bench, four corners). OTA2 needed the same
scheme with a 1 pF integrator tied to the control node, and a longer zero resistor for its differential
margin at fast_cold (61 deg).
