luzdeltasigma trim drift: search and verify at the corner, then verify the code found at -20 C and 85 C
.param ts=15.625n
.param trel=600n
.param vtrim=80.4m
.param tstop={trel + 110*ts}
.param tverify={trel + 26*ts}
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
.csparam tverify={tverify}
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

* the code found, loaded and verified at both ends of the temperature range
let half = vdd/2
let code = 8*(v(lcode3)[length(v(lcode3))-1] gt half) + 4*(v(lcode2)[length(v(lcode2))-1] gt half)
let code = code + 2*(v(lcode1)[length(v(lcode1))-1] gt half) + (v(lcode0)[length(v(lcode0))-1] gt half)
let high = vdd*1
let bit3 = high*floor(code/8)
let bit2 = high*(floor(code/4) - 2*floor(code/8))
let bit1 = high*(floor(code/2) - 2*floor(code/4))
let bit0 = high*(code - 2*floor(code/2))
alter vload = $&high
alter vcodein3 = $&bit3
alter vcodein2 = $&bit2
alter vcodein1 = $&bit1
alter vcodein0 = $&bit0
option temp=-20
tran 50p $&tverify 0 1n
rusage trantime
wrdata cold_waves.txt v(avdd) v(x1p) v(x1n) v(lrst1) v(lsearch) v(lmeasure) v(done) v(pass)
+ v(lcode3) v(lcode2) v(lcode1) v(lcode0)
option temp=85
tran 50p $&tverify 0 1n
rusage trantime
wrdata hot_waves.txt v(avdd) v(x1p) v(x1n) v(lrst1) v(lsearch) v(lmeasure) v(done) v(pass)
+ v(lcode3) v(lcode2) v(lcode1) v(lcode0)
echo code = $&code
echo vdd_v = $&vdd
echo ts_ns = $&ts_ns
echo vtrim_mv = $&vtrim_mv
echo tau1_ns = $&tau1_ns
.endc
.end
