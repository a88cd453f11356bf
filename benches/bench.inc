* supplies, bench reference and bias, clock and the trim logic of the transient benches
* The deck sets ts and trel (rst_n release), drives trim, load, codein3 to codein0, inp and inn, and
* places the circuit on the logic's nodes (lcode3 to lcode0, lsearch, lmeasure, lrst1, lrst2, ldacen).
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/clock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* reltol 1e-3 and KLU cut the CPU time per cycle by 2.8 against 1e-4 with the sparse solver, and trap
* by another fifth against gear with the same RC error after the trim search
.options method=trap reltol=1e-3 klu rshunt=1e12

* supplies, ramped from zero
vavdd avdd_src 0 pwl(0 0 100n {vdd})
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 pwl(0 0 100n {dvdd})
rdvdd dvdd_src dvdd 0.2
cdec_a avdd 0 1n
cdec_d dvdd 0 1n

* bench reference and bias
vvref vref_src 0 pwl(0 0 100n 0.25)
rvref vref_src vref 100
iibias avdd ibias pwl(0 0 100n 10u)

* 64 MHz bench clock through 50 ohm
vclk clk_src 0 pulse(0 {dvdd} 5n 100p 100p {ts/2-100p} {ts})
rclk clk_src clk 50

* rst_n, released once the reference and both common-mode loops have settled
vrstn rstn 0 pwl(0 0 {trel} 0 {trel+0.1n} {dvdd})

* logic through d_cosim, single-threshold bridges
.model tobits adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p)
.model tolevels dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search"]
abits [clk_logic rstn trim load codein3 codein2 codein1 codein0 dout6]
+ [dclk drstn dtrim dload dci3 dci2 dci1 dci0 dcomp] tobits
alogic [dclk drstn dtrim dload dci3 dci2 dci1 dci0 dcomp]
+ [dc3 dc2 dc1 dc0 dsearch dmeasure drst1 drst2 ddacen ddone dpass] trimlogic
alevels [dc3 dc2 dc1 dc0 dsearch dmeasure drst1 drst2 ddacen ddone dpass]
+ [lcode3 lcode2 lcode1 lcode0 lsearch lmeasure lrst1 lrst2 ldacen done pass] tolevels
cdone done 0 5f
cpass pass 0 5f
