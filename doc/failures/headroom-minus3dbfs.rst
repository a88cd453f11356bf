Integrator 2 headroom at -3 dBFS
================================

The whole modulator was run on transistors at -3 dBFS (0.3536 V differential peak, 1 MHz), with the
tone bench's amplitude changed in a copy. Integrator 2 has 150 mV to either rail at slow_hot, but not
at slow_cold with the code that the search finds there.

===========  ===============  ==================  ======================  ===========
Corner       Code             R21 C2 at the code  x2 peak, differential   headroom_mv
===========  ===============  ==================  ======================  ===========
slow_hot     0, searched      -7.3 %              0.70 V                  185.1
slow_cold    1, searched      -5.4 %              0.82 V                  123.9
slow_cold    3, loaded        +1.6 %              0.76 V                  159.2
===========  ===============  ==================  ======================  ===========

The RC column is computed from the kit's R21 and unit capacitor at each corner. OTA2 itself is not
short: in a DC sweep its differential gain at 150 mV from either rail is still 64 dB at slow_cold and
56 dB at slow_hot. The loop asks more of x2 than the 0.64 V (0.68 V at an RC error of -6 %) that the
behavioural loop gave. Two things add to it. The search stops low, at code 1 where code 3 lies nearest
to nominal for integrator 2, so its RC is 5 % small and its gain 5 % high. OTA2's gain-bandwidth is
212 MHz at slow_cold and 160 MHz at slow_hot, against the 300 MHz planned, which adds about 0.12 Ts of
lag to integrator 2 and raises the out-of-band gain.

Not fixed yet. Centring the search moves slow_cold to code 3, which leaves 9 mV of margin, and a part
at the -6 % that the trim row allows would still miss. A lower out-of-band gain, or loop coefficients
derived for the measured excess delay, would give the margin back. A faster OTA2 is not cheap: 0.22 pF
of Miller capacitance instead of 0.27 pF gave 368 MHz at fast_cold but only 48.8 deg of margin there.

On commit a073f3c, with OTA2's margin fix and wider slow pair, the cascoded DACs and OTA1's larger pair,
the same runs give 160.8 mV at slow_cold (code 1) and 148.9 mV at slow_hot (code 0). The slow_hot figure
comes from the first 32 cycles after the release, while the loop settles into the tone, and the rest of
the record keeps 179.7 mV (``doc/runs.rst``).
