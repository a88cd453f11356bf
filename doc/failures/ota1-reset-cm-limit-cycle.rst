OTA1 common mode cycling between the rails in reset (extracted, slow_cold)
==========================================================================

With the faster slow common-mode loop (7.5 uA tail, Cslow to avss), the ota1 bench on the extracted
integrator1 at slow_cold did not settle after the supply ramp. The output common mode swung between
about -0.5 V and +0.5 V around vcm with a period near 1.5 us, and the bench stopped with "outputs locked
away from vcm after start-up". The schematic settles at the same corner in 234 ns, and removing the
start-up clamps (XMsun, XMsup) from the extracted netlist did not change the cycle.

Cause, as far as seen: in reset the integrator is a follower, so with the outputs low the input pair is
off and the fast loop on the tail has nothing to act on. The slow loop then drives cmslow alone. It
overshoots (up to 0.91 V against 0.545 V at rest), the outputs jump to the upper rail, and it pulls
cmslow back below its rest value, which turns the input pair off again. The extraction's added
capacitance on the fold and o1 nodes is enough to turn the settling of the schematic into a cycle.

Fix: open. Candidates are a slow tail between 2.5 uA and 7.5 uA, or a clamp that limits how far cmslow
can rise above vbp, both to be checked on the extracted netlist at every corner.
