integrator1 layout lost phase margin in its routing channel
===========================================================

The first drawn integrator1 passed DRC and LVS, but on its extracted netlist OTA1's worst phase margin
at tt fell from 68.0 deg to 58.5 deg (code 15) and the reset margin from 64.7 deg to 52.3 deg, with the
loop crossover down from 69 MHz to 57 MHz.

Cause: every net runs on its own Metal3 track in one channel below the row of devices. Sorted by name,
the two halves of each differential net (o1n and o1p, foldn and foldp, outn and outp) lay on
neighbouring tracks 0.6 um apart for up to a millimetre, and the Miller capacitors sat at the far end
of the row, so o1n and o1p spanned the whole channel.

Fix: the tracks are 1.6 um apart, the positive and negative halves sit in separate halves of the
channel, and the Miller and sense capacitors are placed between OTA1's PMOS and NMOS devices. The
extracted margin is now 63.8 deg at tt and 57.3 deg at fast_cold (code 15), the reset margin 58.6 deg
and 52.3 deg.
