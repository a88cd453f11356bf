vcm settled too slowly after power-up
=====================================

In the first whole-modulator transient at tt, vcm reached only 0.49 V of 0.60 V at 400 ns. The divider
of 2 x 100 kOhm was decoupled by 4 pF to avss alone, a time constant of 200 ns, and the cap held vcm low
while avdd ramped. The integrators' common modes follow vcm, so the start-up row (400 ns) could not be
met.

Fix: the decoupling is split into 1 pF to avss and 1 pF to avdd. The capacitive divider then equals the
resistive one, so vcm follows avdd/2 through the ramp, and the time constant for other disturbances
drops to 100 ns.
