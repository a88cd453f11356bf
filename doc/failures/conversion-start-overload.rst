Conversion started in overload
==============================

The first 512-cycle conversion run at tt gave an SNDR of 37.9 dB and a headroom of -1 mV. The bench
released the loop 170 ns after the supply ramp, with code 8 loaded. The reference's vref-to-current loop
needs about 230 ns after the ramp to settle (reference bench, tt), so for the first cycles the DAC
currents were short of full scale, integrator 1 ran to 1.15 V differential and the output stayed at
code 7 for 75 cycles before the loop recovered. After recovery the codes followed the tone and OTA2
stayed within 0.23 V of the rails.

Fix: the conversion bench, like the tone bench, holds rst_n low for 1 us after the ramp, so the code is
loaded once the biases have settled. The loop's recovery from overload (75 cycles here) is not yet
checked by its own run.
