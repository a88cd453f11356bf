Integrators locked at a rail in reset
=====================================

With rst high the integrator is a unity follower (vg joined to fb and out). In the first cut of both
OTAs, a supply ramp at tt left integrator 1's outputs at 1.178 V, and a DC operating point of the same
network landed at 33 mV. In the first whole-modulator transient both integrators sat at a rail through
the power-up reset and the search found code 0.

Cause: the folded-cascode stage has a second stable state as a follower. With the outputs low the NMOS
input pair is off, and the fixed fold sources, larger than the fold sinks, hold the first-stage outputs
high, which keeps the PMOS output devices off. The common-mode loop could not pull out of it, because
its error amplifier only trims part of the fold current.

Fix: in OTA1 a stronger common-mode error amplifier and a slow common-mode integrator that trims the
fold current; in OTA2 the fixed fold sources were made smaller than the sinks (12 uA against 19 uA), so
the first stage pulls its outputs low when the pair is off. Both ota benches now ramp the supply with
rst high and fail on a locked state. The same integrators in reset then settled at vcm.
