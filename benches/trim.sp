luzdeltasigma trim: search and verify at the corner, R1 C1 from integrator 1's ramp in the verify step
.param ts=15.625n
.param trel=600n
.param vtrim=80.4m
.param tstop={trel + 110*ts}
.include $ROOT/benches/trim_dut.inc

* tester DC input, 3 delta R1 C1 / (16 Ts)
bdrvp inp_src 0 v = v(vcm) + 0.5*{vtrim}
bdrvn inn_src 0 v = v(vcm) - 0.5*{vtrim}
rinp inp_src inp 10
rinn inn_src inn 10

vtrimmode trim 0 pwl(0 0 100n {dvdd})
vload load 0 0
vcodein3 codein3 0 0
vcodein2 codein2 0 0
vcodein1 codein1 0 0
vcodein0 codein0 0 0

.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam ts_ns={ts*1e9}
.csparam vtrim_mv={vtrim*1e3}
* nominal R1 C1 = 3 Ts
.csparam tau1_ns={3*ts*1e9}
.control
set num_threads=1
save v(avdd) v(x1p) v(x1n) v(lrst1) v(lsearch) v(lmeasure) v(done) v(pass) v(lcode3) v(lcode2) v(lcode1) v(lcode0)
tran 50p $&tstop 0 1n
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata trim_waves.txt v(avdd) v(x1p) v(x1n) v(lrst1) v(lsearch) v(lmeasure) v(done) v(pass)
+ v(lcode3) v(lcode2) v(lcode1) v(lcode0)
echo vdd_v = $&vdd
echo ts_ns = $&ts_ns
echo vtrim_mv = $&vtrim_mv
echo tau1_ns = $&tau1_ns
.endc
.end
