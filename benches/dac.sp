DAC testbench: unit current, full scale, leakage, settling, output impedance, headroom, enable and bias start-up
.csparam vdd={vdd}
.csparam dlevel={dvdd}
.csparam vhalf={vdd/2}
.options method=gear reltol=1e-4

* supplies, ramped from zero by the start-up transient only
Vavdd avdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 {dvdd} 1 {dvdd})
Vavdd2 avdd2 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vdvdd2 dvdd2 0 dc {dvdd} pwl(0 {dvdd} 1 {dvdd})

* bias currents from the reference, on a supply of its own
Vavddr avddr 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vvref vrefs 0 dc 0.25 pwl(0 0.25 1 0.25)
Rvref vrefs vref 100
Iibias avddr ibias dc 10u pwl(0 10u 1 10u)
Xref vref ibias iota1 iota2 iq ilad bias bias2 vcm avddr 0 reference
XMo1 iota1 iota1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo2 iota2 iota2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq iq iq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl ilad ilad 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* outputs held at the integrators' virtual ground
Vop outp 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2}) ac 1
Von outn 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Vop2 outp2 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Von2 outn2 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})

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

* saturation margins at code 4, the smallest over the unit sources, their
* cascodes and the CM sources of both DACs. A device that is not found
* leaves its sentinel of -1 mV, which fails.
let m = vector(8)*0 - 1e-3
let m[0] = abs(@n.xdac.xu0.xms.nsg13_lv_nmos[vds]) - @n.xdac.xu0.xms.nsg13_lv_nmos[vdss]
let m[1] = abs(@n.xdac.xu0.xmc.nsg13_lv_nmos[vds]) - @n.xdac.xu0.xmc.nsg13_lv_nmos[vdss]
let m[2] = abs(@n.xdac.xmcmp.nsg13_lv_pmos[vds]) - @n.xdac.xmcmp.nsg13_lv_pmos[vdss]
let m[3] = abs(@n.xdac.xmcmn.nsg13_lv_pmos[vds]) - @n.xdac.xmcmn.nsg13_lv_pmos[vdss]
let m[4] = abs(@n.xdac2.xu0.xms.nsg13_lv_nmos[vds]) - @n.xdac2.xu0.xms.nsg13_lv_nmos[vdss]
let m[5] = abs(@n.xdac2.xu0.xmc.nsg13_lv_nmos[vds]) - @n.xdac2.xu0.xmc.nsg13_lv_nmos[vdss]
let m[6] = abs(@n.xdac2.xmcmp.nsg13_lv_pmos[vds]) - @n.xdac2.xmcmp.nsg13_lv_pmos[vdss]
let m[7] = abs(@n.xdac2.xmcmn.nsg13_lv_pmos[vds]) - @n.xdac2.xmcmn.nsg13_lv_pmos[vdss]
let sat_margin_mv = vecmin(m) * 1e3
set sat_margin_mv = "$&sat_margin_mv"

* output capacitance and resistance at code 4
ac lin 1 10meg 10meg
let cout_ff = abs(imag(i(vop))) / (2 * pi * 10e6) * 1e15
set cout_ff = "$&cout_ff"
ac lin 1 1k 1k
let rout_mohm = 1 / abs(real(i(vop))) * 1e-6
set rout_mohm = "$&rout_mohm"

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
* bias lines in trim mode, the final levels of the start-up transient
let f0 = v(bias)
let f1 = v(xdac.vbn)
let f2 = v(xdac.vbp)
let f3 = v(xdac.dump)
let f4 = v(bias2)
let f5 = v(xdac2.vbn)
let f6 = v(xdac2.vbp)
let f7 = v(xdac2.dump)
set f0 = "$&f0"
set f1 = "$&f1"
set f2 = "$&f2"
set f3 = "$&f3"
set f4 = "$&f4"
set f5 = "$&f5"
set f6 = "$&f6"
set f7 = "$&f7"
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
set en_on_ns = "$&en_on_ns"
set en_off_ns = "$&en_off_ns"

* bias start-up
* Supplies, vref and ibias ramp from zero over 100 ns as at the top level, with
* en low and code 0 as in trim mode. settle_bias_ns is the last time any bias
* line is more than 1 % from its trim-mode operating point.
alter @vavdd[pwl] = [ 0 0 100n $&vdd ]
alter @vdvdd[pwl] = [ 0 0 100n $&dlevel ]
alter @vavdd2[pwl] = [ 0 0 100n $&vdd ]
alter @vdvdd2[pwl] = [ 0 0 100n $&dlevel ]
alter @vavddr[pwl] = [ 0 0 100n $&vdd ]
alter @vvref[pwl] = [ 0 0 100n 0.25 ]
alter @iibias[pwl] = [ 0 0 100n 10u ]
alter @vop[pwl] = [ 0 0 100n $&vhalf ]
alter @von[pwl] = [ 0 0 100n $&vhalf ]
alter @vop2[pwl] = [ 0 0 100n $&vhalf ]
alter @von2[pwl] = [ 0 0 100n $&vhalf ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt3[pwl] = [ 0 0 1 0 ]
alter @vt4[pwl] = [ 0 0 1 0 ]
alter @vt5[pwl] = [ 0 0 1 0 ]
alter @vt6[pwl] = [ 0 0 1 0 ]
tran 1n 3u 0 2n
let late_b = (abs(v(bias) - $f0) gt 0.01 * $f0) + (abs(v(xdac.vbn) - $f1) gt 0.01 * $f1)
let late_b = late_b + (abs(v(xdac.vbp) - $f2) gt 0.01 * $f2) + (abs(v(xdac.dump) - $f3) gt 0.01 * $f3)
let late_b = late_b + (abs(v(bias2) - $f4) gt 0.01 * $f4) + (abs(v(xdac2.vbn) - $f5) gt 0.01 * $f5)
let late_b = late_b + (abs(v(xdac2.vbp) - $f6) gt 0.01 * $f6) + (abs(v(xdac2.dump) - $f7) gt 0.01 * $f7)
let settle_bias_ns = vecmax((late_b gt 0) * time) * 1e9

let iu_ua = ($i1 - $i0) / 2 * 1e6
let iu2_ua = ($i1b - $i0b) / 2 * 1e6
let fs_ua = $i7 * 1e6
let unit_error_pct = (($i1 - $i0) / ($i7 - $i0) * 7 - 1) * 100
if (iu_ua < 1) | (iu2_ua < 0.5) | ($settle_ns < 0) | ($settle_ns > 15) | ($en_on_ns < 0) | ($en_off_ns < 0)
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
echo "rout_mohm = $rout_mohm"
echo "sat_margin_mv = $sat_margin_mv"
echo "idd_ua = $idd_ua"
echo "cm_ua = $cm_ua"
echo "en_on_ns = $en_on_ns"
echo "en_off_ns = $en_off_ns"
echo "settle_bias_ns = $&settle_bias_ns"
if settle_bias_ns < 0
  echo "error: the start-up transient is missing"
  quit 1
end
.endc
.end
