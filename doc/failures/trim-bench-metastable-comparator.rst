Trim bench stopped by a metastable comparator
=============================================

At the crossed corner slow_fastrc (ss, bcs passives, 1.08 V, -20 C) the trim bench stopped with
"timestep too small" at 460.2 ns, before the release of rst_n at 600 ns (``make crossed`` on commit
01b8496). ngspice gave no node ("cause unrecorded"), so we saved every node up to the stop in a copy of
the run's deck. The fastest nodes at the last time points were all in the middle comparator (xc3): its
latch outputs latp and latn, and setp and setn of the set-reset stage behind them, moving at up to 2 V/ns
2.1 ns after a rising clock edge. Both set inputs were half way up at the same time when the step
collapsed.

Cause: until the release the quantizer reads x2, which the trim bench stands in for with both sides on
one node (1 kOhm each to a copy of vcm). The middle comparator's threshold is 0 V, so it saw exactly 0 V
at every clock and resolved on round-off alone, 1.5 ns to 2.3 ns after each edge at slow_fastrc, against
the 0.53 ns that the quantizer bench gives there for 5 mV of overdrive. On a chip, integrator 2's offset
and noise keep x2 off the balance point. The same deck with the sparse solver in place of KLU got past
460 ns, which fits a latch balanced on a knife edge rather than a fault of the circuit.

Fix: the bench holds x2p and x2n 2.5 mV either side of vcm, 5 mV apart, as integrator 2's own offset
leaves them in reset. The comparator then resolves in 0.32 ns to 0.40 ns, and the bench ran through at
slow_fastrc (``signoff sim sweeps/crossed.toml trim`` on the commit that brings this note: code 15,
``trim.rc_error_pct`` +3.42 %, 233 s of CPU). The same run's deck at reltol 1e-4 gave code 15 and
+3.42 % again (549 s of CPU). x2 is not read after the release, so the figures must not move, and they
did not: the other three crossed corners gave the same codes and errors as on commit 01b8496 (0 and
+0.89 % at fast_slowrc, 1 and +1.91 % at slow_cold_high, 13 and +1.43 % at fast_hot_low). No solver
option was changed.
