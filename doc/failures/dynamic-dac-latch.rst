Dynamic DAC latch stopped the quantizer bench
=============================================

To save 14 MOSFETs, the feedback transmission gate of each DAC latch was dropped, so that the stored
bit sat on the first inverter's gate while clk was high. The quantizer bench then stopped at tt with
"timestep too small" at 150 ns, and the same deck with the static latch ran through.

Fix: the static latch stays. A dynamic latch would need its own look at the solver before it saves
any time.
