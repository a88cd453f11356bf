DAC testbench: unit current, full scale, leakage, settling, output capacitance and enable
.csparam vdd={vdd}
.csparam dlevel={dvdd}
.options method=gear reltol=1e-4

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavdd2 avdd2 0 {vdd}
Vdvdd2 dvdd2 0 {dvdd}

* bias currents from the reference
Vbsup bsup 0 {vdd}
Ibias bsup bias 10u
Ibias2 bsup bias2 10u

* outputs held at the integrators' virtual ground
Vop outp 0 {vdd/2} ac 1
Von outn 0 {vdd/2}
Vop2 outp2 0 {vdd/2}
Von2 outn2 0 {vdd/2}

* thermometer inputs from the DAC latches, 200 ohm and 100 ps edges
Vt0 t0s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Vt1 t1s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Vt2 t2s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Vt3 t3s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Vt4 t4s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Vt5 t5s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Vt6 t6s 0 dc 0 pwl(0 0 2n 0 2.1n {dvdd})
Rt0 t0s therm0 200
Rt1 t1s therm1 200
Rt2 t2s therm2 200
Rt3 t3s therm3 200
Rt4 t4s therm4 200
Rt5 t5s therm5 200
Rt6 t6s therm6 200
* en low from 30 ns to 1030 ns, for the enable transient only
Ven ens 0 dc {dvdd} pwl(0 {dvdd} 30n {dvdd} 30.1n 0 1030n 0 1030.1n {dvdd})
Ren ens en 200

* DAC1, and DAC2 on supplies of its own so that idd_ua stays DAC1's
Xdac outp outn therm6 therm5 therm4 therm3 therm2 therm1 therm0 en bias avdd 0 dvdd 0 dac iu=7.14u
Xdac2 outp2 outn2 therm6 therm5 therm4 therm3 therm2 therm1 therm0 en bias2 avdd2 0 dvdd2 0 dac iu=2.48u

.control
set noaskquit

* static codes by operating point
* The DAC draws current out of outp and outn, so the drawn difference is
* i(von) - i(vop). Each analysis opens a new plot, so every result is kept
* as a variable.
op
let i0 = i(von) - i(vop)
let i0b = i(von2) - i(vop2)
set i0 = "$&i0"
set i0b = "$&i0b"
alter vt0 dc = $&dlevel
op
let i1 = i(von) - i(vop)
let i1b = i(von2) - i(vop2)
set i1 = "$&i1"
set i1b = "$&i1b"
alter vt1 dc = $&dlevel
alter vt2 dc = $&dlevel
alter vt3 dc = $&dlevel
op
let mid_ua = (i(von) - i(vop)) * 1e6
let idd_ua = (-i(vavdd) - i(vdvdd)) * 1e6
set mid_ua = "$&mid_ua"
set idd_ua = "$&idd_ua"

* output capacitance at code 4
ac lin 1 10meg 10meg
let cout_ff = abs(imag(i(vop))) / (2 * pi * 10e6) * 1e15
set cout_ff = "$&cout_ff"

alter vt4 dc = $&dlevel
alter vt5 dc = $&dlevel
alter vt6 dc = $&dlevel
op
let i7 = i(von) - i(vop)
set i7 = "$&i7"
let ip7 = i(vop)
let in7 = i(von)
let ip7b = i(vop2)
let in7b = i(von2)
set ip7 = "$&ip7"
set in7 = "$&in7"
set ip7b = "$&ip7b"
set in7b = "$&in7b"

* leakage with the DAC disabled, at codes 7 and 0
alter ven dc = 0
op
let off7 = abs(i(vop)) + abs(i(von))
set off7 = "$&off7"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
op
let off0 = abs(i(vop)) + abs(i(von))
let off_na = ((off0 gt $off7) * off0 + (off0 le $off7) * $off7) * 1e9
set off_na = "$&off_na"
alter ven dc = $&dlevel

* full-scale step from code 0 to code 7
* Settling is the last time the drawn difference is more than 1 % of the
* step away from its final value, counted from the input edge's midpoint.
tran 2p 20n
let idiff = i(von) - i(vop)
let npts = length(idiff)
let ifinal = idiff[npts - 1]
let tol = 0.01 * abs(ifinal - idiff[0])
let late = abs(idiff - ifinal) gt tol
let settle_ns = (vecmax(late * time) - 2.05e-9) * 1e9
let cm_ua = -(i(von) + i(vop))[npts - 1] * 1e6
set settle_ns = "$&settle_ns"
set cm_ua = "$&cm_ua"

* enable at code 7
* Each output must come within 1 % of its own current at code 7 (op above)
* after en rises, and below 0.1 % of a unit after en falls. Times count from
* the midpoint of the en edge.
tran 1n 1.2u
let late_on = (time gt 1030.05e-9) * (((abs(i(vop) - $ip7) gt 0.01 * abs($ip7)) + (abs(i(von) - $in7) gt 0.01 * abs($in7)) + (abs(i(vop2) - $ip7b) gt 0.01 * abs($ip7b)) + (abs(i(von2) - $in7b) gt 0.01 * abs($in7b))) gt 0)
let en_on_ns = (vecmax(late_on * time) - 1030.05e-9) * 1e9
let iu1 = ($i1 - $i0) / 2
let iu2 = ($i1b - $i0b) / 2
let late_off = (time gt 30.05e-9) * (time lt 1030e-9) * (((abs(i(vop)) gt 0.001 * iu1) + (abs(i(von)) gt 0.001 * iu1) + (abs(i(vop2)) gt 0.001 * iu2) + (abs(i(von2)) gt 0.001 * iu2)) gt 0)
let en_off_ns = (vecmax(late_off * time) - 30.05e-9) * 1e9

let iu_ua = ($i1 - $i0) / 2 * 1e6
let iu2_ua = ($i1b - $i0b) / 2 * 1e6
let fs_ua = $i7 * 1e6
let unit_error_pct = (($i1 - $i0) / ($i7 - $i0) * 7 - 1) * 100
if (iu_ua < 1) | (iu2_ua < 0.5) | ($settle_ns < 0) | ($settle_ns > 15) | (en_on_ns < 0) | (en_off_ns < 0)
  echo "error: a DAC current, the step or the enable edge is missing"
  quit 1
end
echo "iu_ua = $&iu_ua"
echo "iu2_ua = $&iu2_ua"
echo "fs_ua = $&fs_ua"
echo "mid_ua = $mid_ua"
echo "unit_error_pct = $&unit_error_pct"
echo "off_na = $off_na"
echo "settle_ns = $settle_ns"
echo "cout_ff = $cout_ff"
echo "idd_ua = $idd_ua"
echo "cm_ua = $cm_ua"
echo "en_on_ns = $&en_on_ns"
echo "en_off_ns = $&en_off_ns"
.endc
.end
