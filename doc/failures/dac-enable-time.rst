DAC enable took a microsecond
=============================

The second cut of the DAC switched its units' common tail with en. After en rose the output current took
1.2 us to 1.3 us to come within 1 % of a unit, because the degenerated sources' gate capacitance had to
recharge through the bias diode. The logic enables the DACs only 4 cycles before the integrators leave
reset, so the loop would have converted for about 80 cycles with wrong feedback currents.

Fix: every source and its bias now run all the time. With en low, each unit and each common-mode source
is steered into a dump node held at avdd/2 by a divider that conducts only in trim mode. The current
reaches 1 % of its final value within 4 ns of en rising and falls below 0.1 % of a unit within 10 ns of
en falling, at every corner (dac bench).
