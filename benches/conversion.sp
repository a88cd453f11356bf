luzdeltasigma conversion: stored code 8 loaded after power-up, then a long -3 dBFS record
.include $ROOT/spice/luzdeltasigma.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/clock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* reltol 1e-3 and KLU cut the CPU time per cycle by 2.8 against 1e-4 with the sparse solver
.options method=gear reltol=1e-3 klu rshunt=1e12

.param ts=15.625n
* -3 dBFS of 1.0 Vpp differential, 3 periods in the record. The record is 512 cycles because the
* tone bench measured 3.9 s of CPU a cycle at tt, above the 2 s that allows 1024.
.param amp=0.3540
.param record=512
.param fin={3/(record*ts)}
.param settle=128
.param tstop={1180n + (settle + record + 2)*ts}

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

* input tone from the bench driver
vtone sig 0 sin(0 {amp} {fin} 1000n)
bdrvp inp_src 0 v = v(vcm) + 0.5*v(sig)
bdrvn inn_src 0 v = v(vcm) - 0.5*v(sig)
rinp inp_src inp 10
rinn inn_src inn 10

* trim logic: no search, stored code 8 loaded after reset. rst_n is released 1 us after the ramp,
* when the reference has settled, so the loop starts with its full DAC currents.
vrstn rstn 0 pwl(0 0 1100n 0 1100.1n {dvdd})
vtrimmode trim 0 0
vload load 0 pwl(0 0 100n {dvdd})
vcodein3 codein3 0 pwl(0 0 100n {dvdd})
vcodein codein 0 0

xdut inp inn vcm vref ibias clk clk_logic
+ lcode3 lcode2 lcode1 lcode0 lsearch lrst1 lrst2 ldacen
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 avdd 0 dvdd 0 luzdeltasigma

* logic through d_cosim, single-threshold bridges
.model tobits adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p)
.model tolevels dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search"]
abits [clk_logic rstn trim load codein3 codein codein codein dout6] [dclk drstn dtrim dload dci3 dci2 dci1 dci0 dcomp] tobits
alogic [dclk drstn dtrim dload dci3 dci2 dci1 dci0 dcomp] [dc3 dc2 dc1 dc0 dsearch drst1 drst2 ddacen ddone] trimlogic
alevels [dc3 dc2 dc1 dc0 dsearch drst1 drst2 ddacen ddone] [lcode3 lcode2 lcode1 lcode0 lsearch lrst1 lrst2 ldacen done] tolevels
cdone done 0 5f

.csparam tstop={tstop}
.csparam vdd={vdd}
.control
set num_threads=1
save v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(avdd_src) v(dvdd_src) v(clk_logic) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(lrst2) v(done)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(lcode3) v(lcode2) v(lcode1) v(lcode0)
tran 50p $&tstop 0 1n
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata conversion_waves.txt v(avdd) i(vavdd) i(vdvdd) v(avdd_src) v(dvdd_src) v(clk_logic) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(lrst2) v(done) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(lcode3) v(lcode2) v(lcode1) v(lcode0)
echo vdd_v = $&vdd
.endc
.end
