OTA1 bench operating point
==========================

Every operating point of the ota1 bench ended in 'Transient op started' at tt and slow_cold once the
bench ran codes 0 and 8, and a search with an altered trim source kept code 8, because alter does not
reach the DC value of a source that also has a PWL.

Cause: an open trim or half-step switch leaves its capacitor plate floating, so the DC matrix is
singular until gmin stepping gives up. The trim source for the code was a PWL source.

Fix: the bench adds rshunt = 1e10 (100 pS on every node, far below any conductance that sets a figure)
and drives the code from plain DC sources, with the supply ramp added through a separate source. The
bench now fails when the output or input common mode of the DUT or of the common-mode copy lies more
than 30 mV from vcm. In the reset network at slow_cold the operating point still falls back to a
transient one, which lands at 2.4 mV from vcm, so the check passes there. No nodeset on the
top-level nets or option tried made the direct solution converge.
