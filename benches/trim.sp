luzdeltasigma trim: search and verify, or verify a stored code, with R1 C1 from integrator 1's ramp
.param ts=15.625n
.param trel=600n
.param vtrim=80.4m
* load=1 verifies a stored code instead of searching; the verify step alone takes 22 cycles
.param load=0
.param code=8
.param tstop={trel + (110 - 84*load)*ts}
.include $ROOT/benches/trim_dut.inc

* tester DC input, 3 delta R1 C1 / (16 Ts)
bdrvp inp_src 0 v = v(vcm) + 0.5*{vtrim}
bdrvn inn_src 0 v = v(vcm) - 0.5*{vtrim}
rinp inp_src inp 10
rinn inn_src inn 10

vtrimmode trim 0 pwl(0 0 100n {dvdd})
vload load 0 {dvdd*load}
vcodein3 codein3 0 {dvdd*floor(code/8)}
vcodein2 codein2 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
vcodein1 codein1 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vcodein0 codein0 0 {dvdd*(code - 2*floor(code/2))}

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
