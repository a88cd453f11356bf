Full scale drifting for 100 cycles after release
================================================

In the first cut's conversion runs the output codes swung about 20 % wider for some 100 cycles after the
integrators were released, as if DAC1's full scale were low at first, and a 512-cycle record had to
start 128 cycles after the release to reach 71 dB.

A conversion run at tt with the cascoded DAC, with the DAC bias node and both virtual grounds saved,
showed the mechanism: the reference's idac1 output, which biases DAC1's sources, rose from 0.44 V at the
release to its final 0.60 V over about 130 cycles, and integrator 1's virtual-ground common mode fell
from 0.665 V to 0.599 V over the same time. The DAC's bias line carries the gates of every unit source
and is charged by the reference's 10 uA, so the loop converts with a low full scale until it is up
(``dac-bias-slow-start.rst``). The first cut's DAC has less gate on that line, and a start-up run of it
was not made, so its 100 cycles are taken to be the same effect, smaller.

Nothing is fixed yet. The conversion record still starts 128 cycles after the release, and the release
now comes 1.7 us after the supply ramp plus the code load.
