Cascoded DAC enable took 11 ns to 23 ns
=======================================

The cascoded DAC keeps every source running while en is low. Each unit has a second cascode, the dump,
and en moves the cascode level from the cascode gates to the dump gates. The first version of this
scheme missed the 10 ns enable time at every corner (dac bench), for three reasons.

* The cascode and dump gate lines were driven by two plain inverters, so for about a nanosecond both
  devices were off. The source then pulled its drain from 0.33 V to 0.21 V, into triode, and the
  charge it took from the bias line came back over microseconds. At slow_cold the outputs stayed
  1 % off for 23 ns.
* The CM sources dumped into avss, so their drains moved by up to 180 mV (fast_cold) when en rose.
  The step reached vbp through the sources' gate-drain capacitance and the CM current recovered with
  a time constant of about 4 ns.
* The node that takes the dumped current floated up to avdd while en was high. When en fell it came
  down through its divider in some 20 ns, and the edge reached the outputs through the CM switches.

Fix: each gate line falls only once the other line is up (a two-transistor stack on each
pull-down), so the cascode and the dump share the current during the change. The CM sources dump
into the same node as the units, and that node sits at avdd/2 on a divider that runs all the time,
so every drain stays within about 30 mV of its enabled level. The vcas rail got 10 pF, which holds
its dip to 9 mV when the gate lines move. The dac bench now gives 7.5 ns to 9.1 ns on and 5.6 ns to
6.8 ns off over the four corners.
