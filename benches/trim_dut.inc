* the blocks that a trim search uses: reference, integrator 1, DAC1, quantizer, clock and logic buffers
* Integrator 2 and DAC2 are idle during a search, so they are left out to save CPU time, and their load
* on integrator 1 is modelled instead. DAC1 stays, because its leakage while switched off moves the ramp.
.include $ROOT/benches/bench.inc
xref vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd 0 reference
xint1 inp inn vg1p vg1n x1p x1n x1p x1n code3 code2 code1 code0 search rst1 vcm iota1 avdd 0 integrator1
xdac1 vg1p vg1n dout6 dout5 dout4 dout3 dout2 dout1 dout0 dac_en idac1 avdd 0 dvdd 0 dac iu=7.14u
xquant x2p x2n x1p x1n measure clk_quantizer dout6 dout5 dout4 dout3 dout2 dout1 dout0 iq ilad avdd 0 dvdd 0
+ quantizer
xclock clk clk_quantizer clk_logic dvdd 0 clock
xbc3 code3 lcode3 dvdd 0 sg13g2_buf_1
xbc2 code2 lcode2 dvdd 0 sg13g2_buf_1
xbc1 code1 lcode1 dvdd 0 sg13g2_buf_1
xbc0 code0 lcode0 dvdd 0 sg13g2_buf_1
xbsearch search lsearch dvdd 0 sg13g2_buf_1
xbmeasure measure lmeasure dvdd 0 sg13g2_buf_1
xbrst1 rst1 lrst1 dvdd 0 sg13g2_buf_1
xbdac dac_en ldacen dvdd 0 sg13g2_buf_1

* idle bias outputs, about one diode drop each
rota2 iota2 0 50k
rdac2 idac2 0 50k

* loads of the idle blocks: R21 into integrator 2's virtual ground held at vcm, and integrator 2's
* output held near vcm by its reset
evcm vcm_copy 0 vcm 0 1
rload_p x1p vcm_copy 13k
rload_n x1n vcm_copy 13k

* x2 held 5 mV apart, as integrator 2's own offset leaves it in reset. With both sides on one node
* the middle comparator saw exactly 0 V until the release, went metastable at every clock, and at
* slow_fastrc its latch stopped the solver (timestep too small at 460 ns).
vx2p x2p_held vcm_copy 2.5m
vx2n x2n_held vcm_copy -2.5m
rx2p x2p x2p_held 1k
rx2n x2n x2n_held 1k

* estimated wire loads of the top level
cw_vg1p vg1p 0 20f
cw_vg1n vg1n 0 20f
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_clk clk_quantizer 0 40f
cw_vcm vcm 0 30f
cw_d6 dout6 0 15f
cw_d5 dout5 0 15f
cw_d4 dout4 0 15f
cw_d3 dout3 0 15f
cw_d2 dout2 0 15f
cw_d1 dout1 0 15f
cw_d0 dout0 0 15f
