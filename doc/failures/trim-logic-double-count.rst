Trim logic counted two edges a clock period
===========================================

The first run of the trim logic in ngspice finished the search after 45 cycles instead of 84. The
``adc_bridge`` in front of ``d_cosim`` was given ``in_low`` = 0.3 V and ``in_high`` = 0.9 V, so each
clock edge passed through the unknown state. Icarus took the transitions through X as extra edges, and
the counters of ``trim_search`` advanced twice a period.

Fix: every bridge into the logic has one threshold (``in_low`` = ``in_high`` = dvdd/2). The same logic in
a plain Icarus testbench took 84 edges, and in ngspice the release of C1 then came 4 edges after the
start of each step, as it should.
