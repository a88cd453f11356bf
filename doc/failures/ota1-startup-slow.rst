OTA1 common mode slow after power-up
====================================

The low-offset OTA1 moves its fast common-mode loop to the input pair's tail, and its fixed fold
sources carry less than the sinks so that it cannot lock at a rail in reset. After the supply ramp its
outputs first run to the upper rail and reach vcm only 0.9 us to 1.5 us later (ota1 bench, all
corners). A stripped trim run at tt that released rst_n 500 ns after the ramp took its first search step
with integrator 1 at 1.18 V common mode, and the search ended two codes low.

Fix in this cut: the transient benches release rst_n 1.7 us after the ramp, and the tester's procedure
waits as long. The start-up row (400 ns) is missed and stays in ``signoff/pending`` until OTA1's
start-up is made faster, for example with a start-up path on the tail loop.
