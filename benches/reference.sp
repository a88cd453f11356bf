Reference testbench: loop gain, output currents, vcm, supply current and start-up
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* supplies; the supply ramp is used by the start-up transient only
Vavdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vbsup bsup 0 {vdd}

* bench reference and bias current
Vvref vrefs 0 dc 0.25 ac 1
Rvref vrefs vref 1k
Ibias bsup ibias 10u

Xref vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd 0 reference

* loads: each DAC's bias input (Rsh, diode cascode, diode, degeneration)
Vmd1 idac1 d1 0
XRsh1 d1 d1g 0 rppd w=2u l=145u b=0 m=1
XMdc1 d1g d1 d1d 0 sg13_lv_nmos w=56u l=0.5u ng=2 as=19.04p ad=9.52p ps=58.72u pd=29.36u
XMds1 d1d d1g d1s 0 sg13_lv_nmos w=134.4u l=8u ng=14 as=22.85p ad=22.85p ps=135.76u pd=135.76u
XRd1 d1s 0 0 rppd w=5.63u l=366u b=0 m=1
Vmd2 idac2 d2 0
XRsh2 d2 d2g 0 rppd w=2u l=145u b=0 m=1
XMdc2 d2g d2 d2d 0 sg13_lv_nmos w=80.65u l=0.5u ng=2 as=27.42p ad=13.71p ps=83.37u pd=41.69u
XMds2 d2d d2g d2s 0 sg13_lv_nmos w=115.2u l=8u ng=12 as=19.58p ad=19.58p ps=116.56u pd=116.56u
XRd2 d2s 0 0 rppd w=5.63u l=366u b=0 m=1

* loads: NMOS diodes of the integrators and the quantizer, ladder into 0.45 V
Vmo1 iota1 o1 0
XMo1 o1 o1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmo2 iota2 o2 0
XMo2 o2 o2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmq iq oq 0
XMq oq oq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vlad ilad 0 0.45

* copy of Rref (seven ladder units), to read Iref from v(s) at this corner and temperature
Vrc rc 0 0.25
XRc1 rc rc1 0 rppd w=1u l=13.63u b=0 m=1
XRc2 rc1 rc2 0 rppd w=1u l=13.63u b=0 m=1
XRc3 rc2 rc3 0 rppd w=1u l=13.63u b=0 m=1
XRc4 rc3 rc4 0 rppd w=1u l=13.63u b=0 m=1
XRc5 rc4 rc5 0 rppd w=1u l=13.63u b=0 m=1
XRc6 rc5 rc6 0 rppd w=1u l=13.63u b=0 m=1
XRc7 rc6 0 0 rppd w=1u l=13.63u b=0 m=1

.control
set noaskquit

* operating point
op
let rref = 0.25 / -i(vrc)
let iref_ua = v(xref.s) / rref * 1e6
let idac1_ua = i(vmd1) * 1e6
let idac2_ua = i(vmd2) * 1e6
let ilad_ua = i(vlad) * 1e6
let iota1_ua = i(vmo1) * 1e6
let vcm_v = v(vcm)
let idd_ua = -i(vavdd) * 1e6
let vdac1_v = v(idac1)
set iref_ua = "$&iref_ua"
set idac1_ua = "$&idac1_ua"
set idac2_ua = "$&idac2_ua"
set ilad_ua = "$&ilad_ua"
set iota1_ua = "$&iota1_ua"
set vcm_v = "$&vcm_v"
set idd_ua = "$&idd_ua"
set vdac1_v = "$&vdac1_v"

* ilad from 0.25 V to 0.75 V
dc vlad 0.25 0.75 0.01
let ilad = i(vlad)
let comp_pct = (vecmax(ilad) - vecmin(ilad)) / mean(ilad) * 100
set comp_pct = "$&comp_pct"

* loop gain
* vref reaches the amplifier's other input straight and s feeds back with
* unity gain, so the closed-loop response H = s/vref gives the loop gain as
* T = H/(1-H). The ugf measure fails when T never crosses unity. The first crossing is the loop's:
* far above it, feed-through from vref to s makes the computed T climb back near 0 dB (at fast_cold
* around 1 GHz, with -345 deg), which is not loop gain.
ac dec 50 1k 1g
let h = v(xref.s) / v(vref)
let t = h / (1 - h)
let tmag = abs(t)
let tph = cph(t) * 180 / pi
meas ac ugf_hz when tmag=1 cross=1
meas ac phase_deg find tph at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
let dcgain_db = db(tmag[0])
set ugf_mhz = "$&ugf_mhz"
set pm_deg = "$&pm_deg"
set dcgain_db = "$&dcgain_db"

* start-up from the supply ramp
* avdd reaches 90 % at 180 ns. Start-up ends the last time v(s) is more than
* 1 % away from its final value.
tran 1n 3u
let vs = v(xref.s)
let vfinal = vs[length(vs) - 1]
let late = abs(vs - vfinal) gt (0.01 * vfinal)
let startup_ns = (vecmax(late * time) - 180e-9) * 1e9

echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "loop_gain_db = $dcgain_db"
echo "iref_ua = $iref_ua"
echo "idac1_ua = $idac1_ua"
echo "idac2_ua = $idac2_ua"
echo "ilad_ua = $ilad_ua"
echo "iota1_ua = $iota1_ua"
echo "vcm_v = $vcm_v"
echo "idd_ua = $idd_ua"
echo "vdac1_v = $vdac1_v"
echo "comp_pct = $comp_pct"
echo "startup_ns = $&startup_ns"
.endc
.end
