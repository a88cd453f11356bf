luzdeltasigma conversion: stored code loaded after power-up, then a long -3 dBFS record
.param ts=15.625n
.param trel=600n
* the code that the search finds at tt (tone bench, integrator1 as drawn)
.param code=6
* -3 dBFS of 1.0 Vpp differential, 3 periods in the record. The record is 512 cycles because the
* tone bench measured 3.9 s of CPU a cycle at tt, above the 2 s that allows 1024.
.param amp=0.3540
.param record=512
.param fin={3/(record*ts)}
.param settle=128
.param tstop={trel + (settle + record + 8)*ts}
.include $ROOT/benches/bench.inc
.include $ROOT/spice/luzdeltasigma.spice
xdut inp inn vcm vref ibias clk clk_logic
+ lcode3 lcode2 lcode1 lcode0 lsearch lmeasure lrst1 lrst2 ldacen
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 avdd 0 dvdd 0 luzdeltasigma

* input tone from the bench driver
vtone sig 0 sin(0 {amp} {fin} {trel})
bdrvp inp_src 0 v = v(vcm) + 0.5*v(sig)
bdrvn inn_src 0 v = v(vcm) - 0.5*v(sig)
rinp inp_src inp 10
rinn inn_src inn 10

* no search, the stored code is loaded after reset
vtrimmode trim 0 0
vload load 0 pwl(0 0 100n {dvdd})
vcodein3 codein3 0 pwl(0 0 100n {dvdd*floor(code/8)})
vcodein2 codein2 0 pwl(0 0 100n {dvdd*(floor(code/4)-2*floor(code/8))})
vcodein1 codein1 0 pwl(0 0 100n {dvdd*(floor(code/2)-2*floor(code/4))})
vcodein0 codein0 0 pwl(0 0 100n {dvdd*(code-2*floor(code/2))})

.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam code={code}
.csparam settle={settle}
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
echo code = $&code
echo settle_cycles = $&settle
.endc
.end
