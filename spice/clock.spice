* luzdeltasigma clock buffer, kit standard cells on dvdd
.subckt clock clk clk_quantizer clk_logic dvdd dvss
xin clk_b clk dvdd dvss sg13g2_inv_2
* fourteen clocked loads in the quantizer
xquant clk_quantizer clk_b dvdd dvss sg13g2_inv_8
xlogic clk_logic clk_b dvdd dvss sg13g2_inv_1
.ends clock
