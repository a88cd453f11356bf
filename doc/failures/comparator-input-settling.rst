Larger comparator pair slowed the ladder taps
=============================================

To bring the top comparator's offset inside the trim budget, its preamplifier pair was first raised
from 4 um2 to 16 um2 (16u/1u). The offset fell from 3.2 mV to 2.0 mV (1 sigma, 20 samples at
slow_cold), but the quantizer bench at slow_cold then gave 23.75 mV of history between rising and
falling trip points, against 1.5 mV before. The outer taps sit 21.4 kOhm from the quantizer inputs,
and with the larger gate they no longer settle within a period after a full-scale step. In the loop
the same lag would act as excess delay.

Fix: the pair is 12u/0.7u (8.4 um2), and the latch input pair and its cross-coupled NMOS pair were
doubled and quadrupled in area, which costs the taps nothing. The comparator's offset is 2.15 mV
(1 sigma, 20 samples at slow_cold) and the quantizer bench gives 5.5 mV of history at slow_cold.
