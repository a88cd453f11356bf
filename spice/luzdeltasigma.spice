* luzdeltasigma top level: loop filter, quantizer, DACs, reference and clock
* The trim logic (rtl/trim_search.sv) sits beside this cell in the benches. Its outputs arrive on the
* logic_* ports and are buffered here by kit cells, so no ideal source drives an analog block.
.subckt luzdeltasigma inp inn vcm vref ibias clk clk_logic
+ logic_code3 logic_code2 logic_code1 logic_code0 logic_search logic_measure logic_rst1 logic_rst2 logic_dac_en
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 avdd avss dvdd dvss

* bias and common mode
xref vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd avss reference

* first integrator, C1 top plates joined to OTA1 outputs here
xint1 inp inn vg1p vg1n x1p x1n x1p x1n code3 code2 code1 code0 search rst1 vcm iota1 avdd avss integrator1

* second integrator with Rz
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n code3 code2 code1 code0 rst2 vcm iota2 avdd avss integrator2

* feedback DACs, Iu1 = delta/(2 R1), Iu2 for k1 = 1.6 with tz = 0.646
xdac1 vg1p vg1n dout6 dout5 dout4 dout3 dout2 dout1 dout0 dac_en idac1 avdd avss dvdd dvss dac iu=7.14u
xdac2 vg2p vg2n dout6 dout5 dout4 dout3 dout2 dout1 dout0 dac_en idac2 avdd avss dvdd dvss dac iu=2.48u

* quantizer, input switched to OTA1 during the search and the verify step
xquant x2p x2n x1p x1n measure clk_quantizer dout6 dout5 dout4 dout3 dout2 dout1 dout0 iq ilad avdd avss dvdd dvss quantizer

xclock clk clk_quantizer clk_logic dvdd dvss clock

* logic output buffers
xbc3 code3 logic_code3 dvdd dvss sg13g2_buf_1
xbc2 code2 logic_code2 dvdd dvss sg13g2_buf_1
xbc1 code1 logic_code1 dvdd dvss sg13g2_buf_1
xbc0 code0 logic_code0 dvdd dvss sg13g2_buf_1
xbsearch search logic_search dvdd dvss sg13g2_buf_1
xbmeasure measure logic_measure dvdd dvss sg13g2_buf_1
xbrst1 rst1 logic_rst1 dvdd dvss sg13g2_buf_1
xbrst2 rst2 logic_rst2 dvdd dvss sg13g2_buf_1
xbdac dac_en logic_dac_en dvdd dvss sg13g2_buf_1

* estimated wire loads between blocks
cw_vg1p vg1p avss 20f
cw_vg1n vg1n avss 20f
cw_x1p x1p avss 20f
cw_x1n x1n avss 20f
cw_vg2p vg2p avss 10f
cw_vg2n vg2n avss 10f
cw_x2p x2p avss 30f
cw_x2n x2n avss 30f
cw_clk clk_quantizer dvss 40f
cw_d6 dout6 dvss 15f
cw_d5 dout5 dvss 15f
cw_d4 dout4 dvss 15f
cw_d3 dout3 dvss 15f
cw_d2 dout2 dvss 15f
cw_d1 dout1 dvss 15f
cw_d0 dout0 dvss 15f
cw_vcm vcm avss 30f
.ends luzdeltasigma
