DAC bias rested at zero current in the noise bench
==================================================

The first cascoded DAC gave the cascode of its PMOS bias copy (XMrc) its gate from vcas. vcas is made
by a PMOS that mirrors vbp, and vbp only carries current once XMrc conducts, so the two loops also
rest with no current at all. The noise bench, whose operating points end in a transient operating
point, found that state at slow_hot: vcas at 0.1 V, vbp at 0.85 V and the CM sources off. Integrator 2
then railed (x2 at -480 mV) and the bench stopped before its noise analysis.

Fix: XMrc now takes its gate from the DAC's bias input, which a resistor (Rsh, 100 um) lifts about
0.27 V above the unit gates. That level depends on the input current alone. The noise bench then
settled at slow_hot (x1 at 1.3 mV, x2 at -6.6 mV) and gave 55.6 uVrms.
