Trim logic silent in a second transient
=======================================

The first drift deck searched at 27 C and then, in the same ngspice run, loaded the code found and ran
two more transients at -20 C and 85 C. Icarus refused the second and third start ("This VVP simulation
has already run and can not be reused"), d_cosim then warned of mismatched input and output counts, and
the logic's outputs stayed at zero, so integrator 1 was never reset or released. The first transient's
figures were right, and only the warning showed that the rest were not.

Fix: the drift is a command bench (``luzds/trim_drift.py``) that runs the trim deck once for each
temperature, each run its own ngspice process with the same header, netlist and mismatch sample, and
fails on any co-simulation warning.
