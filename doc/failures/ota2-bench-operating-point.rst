OTA2 bench operating point
==========================

Every DC operating point of the ota2 bench went through failed gmin and source stepping and ended in
a transient operating point. When the bench first stepped the trim code, codes 0 and 8 gave margins
equal to four digits, because the transient operating point took each trim source at its time-zero
value and so ran code 0 twice. Nothing in the figures showed it.

Cause: a trim capacitor whose bit is off hangs between Rz's node and an open switch, so its lower
plate had no DC path. Code 15, with every switch closed, converged at once. In reset, and in the
common-mode network once its reset resistor was added, the remaining nodes needed a starting point.

Fix: each trim capacitor is parked at zero volts by a small NMOS across it (gate on the bit's
complement), so no node of the array floats. The bench gives nodesets for the amplifier nodes as
offsets from vdd, keeps each source's time-zero value equal to its DC value, and stops when any
common mode (outputs of both amplifiers, virtual grounds) lies more than 20 mV from vcm. All four
corners now solve without a transient operating point, and a run takes 17 s to 22 s of CPU.
