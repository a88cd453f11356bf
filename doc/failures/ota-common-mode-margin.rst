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
Rc 70 um, error pair 1.5 um wide                  51.8 deg     taken back, see below
================================================  ===========  =============================

A lower common-mode gain costs margin here, because the loop's phase still rises from the slow
integrator's doublet near 1 MHz up to about 50 MHz. Up to 70 um the longer Rc also raises the
differential margin at every corner, but at 80 um it fell to 54.7 deg at slow_cold_high.

Both fixes that met the row were taken back, because each stopped the tone bench with "timestep too
small" during start-up, where it had run before:

=============================  =======================================  ==================================
OTA2                           ota2 bench, eight corners                tone bench
=============================  =======================================  ==================================
Rc 70 um, error pair 1.5 um    every row met, common mode 51.8 deg at   stopped at 147 ns at slow_cold;
                               slow_fastrc, GBW 0.3 % to 1.4 % higher   tt, slow_hot and fast_cold ran
Rc 70 um                       every row met, common mode 47.1 deg at   stopped at 83.8 ns at tt
                               slow_fastrc, GBW 0.2 % to 0.5 % higher
=============================  =======================================  ==================================

The ota2 figures come from ``signoff sim sweeps/crossed.toml ota2`` and ``signoff sim
signoff/luzdeltasigma.toml ota2`` with each netlist, the tone runs from ``signoff sim
signoff/luzdeltasigma.toml tone`` (the first on commit 07bbc30, the second with the same tree and
Rc alone). The tone runs that got through matched run D closely: at tt code 6, ``rc2_error_pct``
+5.40 %, headroom 336 mV, start-up 372 ns, and at slow_hot and fast_cold the same codes, headroom
244 mV and 433 mV.

Cause of both stops: at a rising clock edge in the start-up, before the reference and integrator 2's
common mode have settled, all seven comparators were regenerating from near balance at once. At tt the
supply was still ramping (1.0 V at 83.7 ns) and x2 was 2 mV apart. At slow_cold integrator 2, still in
reset, sat at 0.97 V on both outputs, out of the quantizer's input range. There, up to the stop, the
waveforms were those of the former OTA2 within 35 mV, and with the former OTA2 the same edge resolved
the other way and the run went on. The wider pair's run also went through 700 ns with the sparse solver in
place of KLU, and Rc alone through 700 ns at slow_cold. So the stop follows the solver's path through
seven half-balanced latches, and any change to OTA2 can move it. OTA2's margin at slow_fastrc stays
open until the tone bench's start-up no longer clocks the comparators on such inputs, or one of these
netlists is shown to run through at all four corners.

Both changes are back since commit a073f3c, together with OTA2's wider slow pair, and that netlist runs
through the tone bench at all four corners (CI run F). The margin is 47.2 deg at slow_fastrc and
48.4 deg at fast_hot_low (``signoff run sweeps/crossed.toml`` on a073f3c). The start-up still clocks
the comparators on such inputs, so a later change to any block can move the stop again (failure note
"Quantizer clock gate taken back").
