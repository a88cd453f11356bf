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

OTA2 at slow_fastrc
-------------------

The crossed corners (``make crossed`` on commit 01b8496) left OTA2's common-mode margin at 44.4 deg at
slow_fastrc (ss, bcs passives, 1.08 V, -20 C), code 15. slow_cold differs from it only in the passives
(wcs) and gave 56.6 deg, so we scaled single groups of passives at slow_fastrc in scratch copies of the
ota2 deck. Rc and Cc together at their wcs size gave 55.7 deg, while Cslow alone (44.6 deg) and the
sense network alone (44.8 deg) did nothing. With bcs passives Rc Cc is 19 % below typical, and the
Miller zero that holds the common-mode phase near crossover moves up with it.

What was tried, at slow_fastrc and code 15 unless the row names another corner (scratch decks on
commit 5d124a7, and the ota2 bench's worst code where it names one):

================================================  ===========  =============================
Change                                            common mode  other
================================================  ===========  =============================
none                                              44.4 deg     pm 62.5 deg
Rc 60 um to 80 um long (10.4 kOhm)                49.5 deg     pm 54.7 deg at slow_cold_high
Rc 70 um long (9.1 kOhm)                          47.1 deg     pm 63.9 deg at slow_cold_high
Rc 70 um, error pair 0.6 um wide                  39.4 deg
Rc 70 um, error amplifier diodes 1.5 times wider  44.7 deg
Rc 70 um, slow integrator pair 8 um long          46.4 deg
Rc 70 um, error pair 1.5 um wide                  51.8 deg     pm 63.7 deg
================================================  ===========  =============================

A lower common-mode gain costs margin here, because the loop's phase still rises from the slow
integrator's doublet near 1 MHz up to about 50 MHz. Up to 70 um the longer Rc also raises the
differential margin at every corner, but at 80 um it fell to 54.7 deg at slow_cold_high.

Fix: Rc is 70 um long and the error pair 1.5 um wide. ``signoff sim sweeps/crossed.toml ota2`` and
``signoff sim signoff/luzdeltasigma.toml ota2`` on the commit that brings this note:

==============  ========  ===========  =========  =========
Corner          pm        common mode  reset pm   GBW
==============  ========  ===========  =========  =========
tt              65.1      60.7         61.5       225 MHz
slow_cold       66.7      63.6         65.2       214 MHz
slow_hot        72.2      62.4         68.7       162.5 MHz
fast_cold       58.7      55.4         54.9       307 MHz
slow_fastrc     63.7      51.8         60.4       254 MHz
fast_slowrc     67.6      67.1         64.2       193 MHz
slow_cold_high  63.8      68.1         62.3       239 MHz
fast_hot_low    66.0      52.9         59.6       211 MHz
==============  ========  ===========  =========  =========

The gain-bandwidth is 0.3 % to 1.4 % above its former value at every corner (223 MHz, 212 MHz,
160 MHz and 306 MHz at the four signoff corners before).
