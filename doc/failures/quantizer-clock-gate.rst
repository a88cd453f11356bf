Quantizer clock gate taken back
===============================

Top-level transients stopped with "timestep too small" at random corners during power-up (tone bench,
84 ns to 162 ns in scratch runs of this cut, and once at 600 ns earlier). The comparators were clocked
from 5 ns on, so they regenerated at every edge from near-balanced inputs while their biases and the
ladder came up, and the middle one stayed exactly balanced on integrator 2's reset level. Any small change
of a block moved which run stopped, so a CI run could fail on a change that was sound.

A gate on the quantizer clock (the kit's sg13g2_lgcp_1, enabled by ``measure`` or a released integrator
2) was tried first. Its review found that the DACs would then start a conversion from the verify step's
last code, +3.5 Delta, so a hold stage that gave the DAC latches a mid code while the gate was off was
added too. With both, a 1 us copy of the tone deck did not finish in 13 minutes of CPU at any corner,
where the same deck without the gate took 3.5 minutes at tt. The cause was not traced, and the gate and
the hold stage were taken back.

Starting the benches' clock 25 periods after power-up, once the reference and the ladder had settled,
was tried next. The first clocked edges then moved integrator 2's common mode by 127 mV at 425 ns,
and the start-up row at tt went from 224 ns to 381 ns, so that was taken back as well.

Fix: none in the circuit. The stop is deterministic for one netlist at one corner, so a change is run
through the power-up of the tone deck at all four corners before it lands, and the CI run shows the
rest.
