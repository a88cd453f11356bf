OTA1 common mode cycling between the rails in reset (extracted, slow_cold)
==========================================================================

Symptom
-------

With the faster slow common-mode loop (7.5 uA tail, 2 pF Cslow to avss), the ota1 bench on the
extracted integrator1 at slow_cold did not settle after the supply ramp. The output common mode swung
between about -0.5 V and +0.5 V around vcm with a period near 1.5 us, and the bench stopped with
"outputs locked away from vcm after start-up". The schematic settled at the same corner in 234 ns.
Removing the start-up clamps (XMsun, XMsup) did not change the cycle, and a 5 uA slow tail alone only
stretched the extracted start-up to 390 ns.

Cause
-----

Three things came together.

In reset the integrator is a follower, so the input common mode of OTA1 is its output common mode.
At slow_cold vcm is 0.54 V and the tail sits near 0.24 V, so the NMOS input pair turns off once the
outputs fall about 0.15 V below vcm. With the pair off, the fast loop, which acts on the tail, has
nothing to act on. The fold sources then beat the sinks and hold the outputs at the lower rail, and
only the slow loop can get out, by raising cmslow until M3s and M4s are nearly off. That costs a
large swing of cmslow, which the loop then overshoots the other way.

At the end of the supply ramp cmslow stood 75 mV above its rest value, because 2 pF to avss against
about 7 pF of M3s and M4s gates to avdd couples it up too far. M3s and M4s run in weak inversion, so
75 mV cuts their current by more than ten, which is far beyond what the fast loop can make up.

vbn, which biases the fold sinks, was charged by 10 uA into about 8 pF of gates and reached its value
only 300 ns after the ramp. The sinks kept growing while both loops tried to settle, which pushed the
outputs to the upper rail.

On the schematic the outputs got back before the pair turned off. The extraction's added capacitance
on cmslow, o1 and the fold nodes was enough to turn that into the cycle.

Fix
---

- XMxn and XMxp (40u/1.3u, gate at vcm) connect the tail to foldn and foldp. With the input pair off
  they carry the tail into the fold, so the fast loop keeps acting on the outputs and the low state
  no longer latches. In operation they take about a tenth of the tail and see no differential signal.
- XCslow grows to 4 pF, so cmslow ramps up to just below its rest value (0.51 V against 0.545 V at
  slow_cold) and the slow loop only trims it.
- XMb7 and XMb8 carry 30 uA instead of 10 uA, so vbn settles within the ramp. This adds 20 uA.

The slow tail stays at 7.5 uA and the clamps stay in place.

Results
-------

ota1 bench after the fix, schematic and extracted:

=========  ==========  ==========  =======  ======  ========  ===========
corner     startup ns  startup ns  gain dB  pm deg  reset pm  cmfb pm deg
           schematic   extracted                    deg
=========  ==========  ==========  =======  ======  ========  ===========
tt         223         246         78.1     66.4    60.1      49.2
slow_cold  177         142         81.1     73.1    69.6      53.8
slow_hot   185         156         74.8     70.3    64.2      49.8
fast_cold  192         257         80.1     59.4    53.4      46.5
=========  ==========  ==========  =======  ======  ========  ===========

Gain and the margins are the extracted figures. The common-mode loop is measured on a schematic copy
of OTA1 in both runs. ``signoff run signoff/integrator1.toml`` passes.

With 20 mismatch samples at slow_cold on the schematic, the offset is 0.68 mV at 3 sigma (0.61 mV
before the bypass), every sample starts up in 153 to 205 ns, and the common-mode margin stays between
53.3 and 54.5 degrees.

The common-mode margin is still below the 55 degrees seen with a 2.5 uA slow tail. A 5 uA slow tail
with the same fix gives 48.9 to 57.3 degrees, but start-up grows to 188 to 284 ns. A 6 pF Cslow with
7.5 uA gives 47.4 to 55.3 degrees, and start-up grows to 380 ns. We kept 7.5 uA because the top-level
start-up row is locked.
