* 3-bit flash quantizer: input switch, threshold ladder, seven comparators, DAC latches

.subckt quantizer x2p x2n x1p x1n trim clk dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ ibias ilad avdd avss dvdd dvss

* trim complement
XMTN trimb trim dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTP trimb trim dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input switch, OTA2 in conversion and OTA1 in trim
XMS2PN x2p trimb ladderp avss sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=64.68u pd=64.68u
XMS2PP x2p trim ladderp avdd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.8p ad=21.8p ps=128.7u pd=128.7u
XMS2NN x2n trimb laddern avss sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=64.68u pd=64.68u
XMS2NP x2n trim laddern avdd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.8p ad=21.8p ps=128.7u pd=128.7u
XMS1PN x1p trim ladderp avss sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=64.68u pd=64.68u
XMS1PP x1p trimb ladderp avdd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.8p ad=21.8p ps=128.7u pd=128.7u
XMS1NN x1n trim laddern avss sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=64.68u pd=64.68u
XMS1NP x1n trimb laddern avdd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.8p ad=21.8p ps=128.7u pd=128.7u
* A clamped string end lets up to 6 uA cross the switch near the outer trip points. Mid-rail
* on-resistance is about 130 Ohm at tt and 1.3 kOhm at slow_cold, where both gates see only
* 0.54 V, and the width was doubled for it (1 mV less at the outer thresholds, slow_cold).

* preamplifier bias
XMB ibias ibias avss avss sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* gm/ID 18 at 10 uA, each preamplifier tail mirrors it by 4

* ladder
XLADDER ladderp laddern tp1 tp2 tp3 bp1 bp2 bp3 tn1 tn2 tn3 bn1 bn2 bn3 ilad avdd avss ladder

* comparators, +k Delta compares bp_k with tn_k and -k Delta compares tp_k with bn_k
XC6 bp3 tn3 clk decision6 reject6 ibias avdd avss dvdd dvss comparator
XC5 bp2 tn2 clk decision5 reject5 ibias avdd avss dvdd dvss comparator
XC4 bp1 tn1 clk decision4 reject4 ibias avdd avss dvdd dvss comparator
XC3 ladderp laddern clk decision3 reject3 ibias avdd avss dvdd dvss comparator
XC2 tp1 bn1 clk decision2 reject2 ibias avdd avss dvdd dvss comparator
XC1 tp2 bn2 clk decision1 reject1 ibias avdd avss dvdd dvss comparator
XC0 tp3 bn3 clk decision0 reject0 ibias avdd avss dvdd dvss comparator

* latch clock
XMKN clkb clk dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP clkb clk dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC latches, transparent while clk is low
XL6 decision6 dout6 clk clkb dvdd dvss quantizer_latch
XL5 decision5 dout5 clk clkb dvdd dvss quantizer_latch
XL4 decision4 dout4 clk clkb dvdd dvss quantizer_latch
XL3 decision3 dout3 clk clkb dvdd dvss quantizer_latch
XL2 decision2 dout2 clk clkb dvdd dvss quantizer_latch
XL1 decision1 dout1 clk clkb dvdd dvss quantizer_latch
XL0 decision0 dout0 clk clkb dvdd dvss quantizer_latch

.ends quantizer

.subckt quantizer_latch d q clk clkb vdd vss
XMIN d clkb store vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP d clk store vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1N storeb store vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1P storeb store vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N q storeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2P q storeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives both DACs' switch drivers, about 20 fF
XMFN q clk store vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP q clkb store vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends quantizer_latch
