Top threshold spread three times the trim budget
================================================

The threshold bench puts integrator 1's outputs on the ladder through the quantizer's input switch in
trim mode, with the reference making the ladder current from vref, and finds where the top
comparator trips. At slow_cold over 30 samples, with the enlarged comparator pair of the comparator
note (2.2 mV alone), it gave 5.6 mV (1 sigma), 17.9 mV at 3 sigma, against the 8 mV that the trim
budget allows. About 5.2 mV comes from the vref-to-ladder chain: the reference amplifier's offset,
the mirror from the Rref leg to ilad, the ladder's own mirrors and the resistor ratio. The run with
the comparator's first sizes (3.2 mV alone) was not made.

A first fix raised the reference amplifier pair to 40 um2 and the vref-family mirrors to 36 um2,
and the spread fell to 4.7 mV (15.2 mV at 3 sigma). The reference
loop's phase margin fell from 67 to 49 degrees at fast_cold, its start-up grew from 140 ns to
320 ns, and the noise bench no longer settled at slow_hot (x1 at 203 mV). That change was taken back.

Fix: none yet. The budget needs every part of the chain about three times better than now.
