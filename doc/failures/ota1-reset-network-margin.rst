OTA1 unstable in its reset network
==================================

With the reset switch closed, OTA1's loop had 35 deg of phase margin at fast_cold (code 8, ota1 bench),
and less with a larger switch (30 deg with 24u/0.3u). In conversion the same OTA had 58 deg.

Cause: the switch shorts C1, so the feedback factor rises from C1/(C1 + input capacitance), about 0.6,
to nearly 1. With a switch of about 1 kOhm the resistance and C1 add a pole and zero pair just below
the crossover, which costs more phase than either end.

Fix: the reset goes through a 1.6 kOhm rppd in series with a larger switch. The zero then lies near
15 MHz, well below the crossover, so C1 again sets the loop gain there, and the reset time constant
stays near 9 ns (4 cycles clear C1 to 0.1 %). The reset margin is now 58 deg at fast_cold and 65 deg to
74 deg at the other corners. Note that in reset the input current through R1 leaves about 13 mV
differential across the resistor, which the search starts from. It is a ratio of two rppd resistors, so
the centring of C1 absorbs it.
