luzdeltasigma trim: search through the trim logic, then R1 C1 at the final code from a ramp
.include $ROOT/spice/luzdeltasigma.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/clock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* reltol 1e-3 and KLU cut the CPU time per cycle by 2.8 against 1e-4 with the sparse solver
.options method=gear reltol=1e-3 klu rshunt=1e12

.param ts=15.625n
.param vtrim=80.4m
.param trel=2500n
.param tstop=2730n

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

* tester DC input, 3 delta R1 C1 / (16 Ts)
bdrvp inp_src 0 v = v(vcm) + 0.5*{vtrim}
bdrvn inn_src 0 v = v(vcm) - 0.5*{vtrim}
rinp inp_src inp 10
rinn inn_src inn 10

* rst_n is released 1 us after the ramp, once the reference and both common-mode loops have settled
vrstn rstn 0 pwl(0 0 1100n 0 1100.1n {dvdd})
vtrimmode trim 0 pwl(0 0 100n {dvdd})
vload load 0 0
vcodein codein 0 0

xdut inp inn vcm vref ibias clk clk_logic
+ lcode3 lcode2 lcode1 lcode0 lsearch lrst1 lrst2 ldacen
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 avdd 0 dvdd 0 luzdeltasigma

.model tobits adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p)
.model tolevels dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search"]
abits [clk_logic rstn trim load codein codein codein codein dout6] [dclk drstn dtrim dload dci3 dci2 dci1 dci0 dcomp] tobits
alogic [dclk drstn dtrim dload dci3 dci2 dci1 dci0 dcomp] [dc3 dc2 dc1 dc0 dsearch drst1 drst2 ddacen ddone] trimlogic
alevels [dc3 dc2 dc1 dc0 dsearch drst1 drst2 ddacen ddone] [lcode3 lcode2 lcode1 lcode0 lsearch lrst1 lrst2 ldacen done] tolevels
cdone done 0 5f

* copy of the first integrator at the code the search found, in conversion (half step connected).
* It is released from reset after the search and integrates the same DC input, so R1 C1 comes from
* its ramp. An AC run after the search would restart the co-simulated logic.
vrcoff rcoff 0 0
vrcrst rcrst 0 pwl(0 {dvdd} {trel} {dvdd} {trel+0.1n} 0)
brcp rcinp 0 v = v(vcm) + 0.5*{vtrim}
brcn rcinn 0 v = v(vcm) - 0.5*{vtrim}
irc avdd rcbias pwl(0 0 100n 10u)
xrc rcinp rcinn rcvgp rcvgn rcoutp rcoutn rcoutp rcoutn lcode3 lcode2 lcode1 lcode0 rcoff rcrst vcm rcbias avdd 0 integrator1
* next-stage loads: R21 into a virtual ground near vcm, DAC1 output capacitance
ercm rcm 0 vcm 0 1
rload_p rcoutp rcm 13k
rload_n rcoutn rcm 13k
cdac_p rcvgp 0 0.3p
cdac_n rcvgn 0 0.3p

.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam ts={ts}
.csparam trel={trel}
.csparam vtrim={vtrim}
.control
set num_threads=1
save v(lcode3) v(lcode2) v(lcode1) v(lcode0) v(done) v(rcoutp) v(rcoutn)
tran 50p $&tstop 0 1n
rusage trantime
let half = vdd/2
meas tran tdone when v(done)=$&half rise=1
meas tran b3 find v(lcode3) at=$&tstop
meas tran b2 find v(lcode2) at=$&tstop
meas tran b1 find v(lcode1) at=$&tstop
meas tran b0 find v(lcode0) at=$&tstop
let t1 = trel + 20e-9
let t2 = trel + 220e-9
let rcdiff = v(rcoutp) - v(rcoutn)
meas tran out1 find rcdiff at=$&t1
meas tran out2 find rcdiff at=$&t2
let code = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let search_ns = tdone*1e9
let rc = vtrim*(t2 - t1)/(out2 - out1)
let rc_ns = rc*1e9
let rc_error_pct = 100*(rc/(3*ts) - 1)
echo code = $&code
print search_ns rc_ns rc_error_pct
.endc
.end
