luzdeltasigma tone: supply ramp, trim search and verify, then 160 cycles of a -6 dBFS 1 MHz tone
.param ts=15.625n
.param trel=600n
.param vtrim=80.4m
* -6 dBFS of 1.0 Vpp differential
.param amp=0.2506
* The search starts at the first clock edge after trel and takes 84 cycles, and the verify step reads
* its last decision 21 cycles later. The input turns to the tone after that, while both integrators
* are still held in reset.
.param tswitch={trel + 108*ts}
.param tstop={tswitch + 166*ts}
.include $ROOT/benches/bench.inc
.include $ROOT/spice/luzdeltasigma.spice
xdut inp inn vcm vref ibias clk clk_logic
+ lcode3 lcode2 lcode1 lcode0 lsearch lmeasure lrst1 lrst2 ldacen
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 avdd 0 dvdd 0 luzdeltasigma

* tester: DC trim input, then the tone after the search
vtrimin sig_a 0 pwl(0 {vtrim} {tswitch} {vtrim} {tswitch+1n} 0)
vtone sig sig_a sin(0 {amp} 1meg {tswitch})
bdrvp inp_src 0 v = v(vcm) + 0.5*v(sig)
bdrvn inn_src 0 v = v(vcm) - 0.5*v(sig)
rinp inp_src inp 10
rinn inn_src inn 10

* trim high from power-up, no stored code
vtrimmode trim 0 pwl(0 0 100n {dvdd})
vload load 0 0
vcodein3 codein3 0 0
vcodein2 codein2 0 0
vcodein1 codein1 0 0
vcodein0 codein0 0 0

* R21 C2 at the code found, on a copy of the second integrator. It is released at tswitch with a
* small DC input, and its ramp gives the time constant; it has its own supply and bias so that it
* does not load the modulator's.
.param vc2=20m
vc2dd c2dd 0 {vdd}
ic2bias c2dd c2bias 10u
vc2rst c2rst 0 pwl(0 {dvdd} {tswitch} {dvdd} {tswitch+0.1n} 0 {tswitch+8*ts} 0 {tswitch+8*ts+0.1n} {dvdd})
bc2p c2inp 0 v = v(vcm) + 0.5*{vc2}
bc2n c2inn 0 v = v(vcm) - 0.5*{vc2}
xc2 c2inp c2inn c2vgp c2vgn c2outp c2outn c2outp c2outn lcode3 lcode2 lcode1 lcode0 c2rst vcm c2bias c2dd 0
+ integrator2
* the quantizer's input load
cc2p c2outp 0 0.15p
cc2n c2outn 0 0.15p

.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam ts_ns={ts*1e9}
.csparam vtrim_mv={vtrim*1e3}
.csparam vc2_mv={vc2*1e3}
* nominal R1 C1 = 3 Ts and R21 C2 = Ts/2.4
.csparam tau1_ns={3*ts*1e9}
.csparam tau2_ns={ts/2.4*1e9}
.control
set num_threads=1
save v(avdd) v(dvdd) v(clk_logic) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(lrst1) v(lrst2)
+ v(lsearch) v(lmeasure) v(done) v(pass) v(c2rst) v(c2outp) v(c2outn)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(lcode3) v(lcode2) v(lcode1) v(lcode0)
tran 50p $&tstop 0 1n
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata tone_waves.txt v(avdd) v(clk_logic) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(lrst1) v(lrst2)
+ v(lsearch) v(lmeasure) v(done) v(pass) v(c2rst) v(c2outp) v(c2outn)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(lcode3) v(lcode2) v(lcode1) v(lcode0)
echo vdd_v = $&vdd
echo ts_ns = $&ts_ns
echo vtrim_mv = $&vtrim_mv
echo vc2_mv = $&vc2_mv
echo tau1_ns = $&tau1_ns
echo tau2_ns = $&tau2_ns
.endc
.end
