OTA2 loop gain in the second integrator

.options method=gear reltol=1e-4
.csparam vdd={vdd}

* supplies and references
* flat until the start-up transient sets their ramps, so that a
* transient operating point still sees the full supply
Vavdd avdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcmsrc vcmsrc 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Rvcm vcmsrc vcm 1k
Ibias 0 ibias 10u

* controls at code 8, conversion
Vhigh high 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Rt3 high trim3 100
Rt2 0 trim2 100
Rt1 0 trim1 100
Rt0 0 trim0 100
Vrst rstsrc 0 dc 0 pwl(0 0 1 0)
Rrst rstsrc rst 100

* inputs at vcm through the output resistance of OTA1
Rsp vcmsrc inp 100
Rsn vcmsrc inn 100

Xdut inp inn vgp vgn outp outn fbp fbn trim3 trim2 trim1 trim0 rst vcm ibias avdd 0 integrator2

* DAC2 output at the virtual grounds
Cdacp vgp 0 0.1p
Cdacn vgn 0 0.1p

* quantizer input and wire at the outputs
Cloadp outp 0 0.18p
Cloadn outn 0 0.18p

* DC path across the integrating capacitors, which the modulator loop
* gives in use, so that the OTA offset does not rail the outputs
Rdcp vgp fbn 2Meg
Rdcn vgn fbp 2Meg

* differential loop break (Tian)
Vinjp outp fbp dc 0 ac 1
Vinjn outn fbn dc 0 ac 1 180
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* common-mode loop, broken at the sense ports of a bare OTA2
Vavdd2 avdd2 0 {vdd}
Ibias2 0 ibias2 10u
Rr1p vcmsrc cvgp 13k
Rr1n vcmsrc cvgn 13k
Cr2p cvgp cmidp 0.5p
Cr2n cvgn cmidn 0.5p
Rrzp cmidp coutn 20.2k
Rrzn cmidn coutp 20.2k
Rrdcp cvgp coutn 2Meg
Rrdcn cvgn coutp 2Meg
Crdp cvgp 0 0.12p
Crdn cvgn 0 0.12p
Xcm cvgp cvgn coutp coutn csenp csenn vcm ibias2 avdd2 0 integrator2_ota
Crlp coutp 0 0.18p
Crln coutn 0 0.18p
Vcinjp coutp csenp dc 0 ac 1
Vcinjn coutn csenn dc 0 ac 1
Icinjp 0 coutp dc 0 ac 0
Icinjn 0 coutn dc 0 ac 0

.control
op
let idd_ua = -i(vavdd) * 1e6
echo "idd_ua = $&idd_ua"

* input-referred offset, from the virtual grounds with the loop closed at DC
let offset_mv = (v(vgp) - v(vgn)) * 1000
echo "offset_mv = $&offset_mv"
let cm_error_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
echo "cm_error_mv = $&cm_error_mv"

ac dec 40 10 10g
alter vinjp acmag=0
alter vinjn acmag=0
alter vcinjp acmag=0
alter vcinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=-1
alter icinjp acmag=1
alter icinjn acmag=1
ac dec 40 10 10g

* return ratios from the two runs
let dt = 2 * (ac1.i(vinjp) * ac2.v(outp) - ac1.v(outp) * ac2.i(vinjp)) + ac1.v(outp) + ac2.i(vinjp)
let loop = -1 / (1 - 1 / dt)
let ct = 2 * (ac1.i(vcinjp) * ac2.v(coutp) - ac1.v(coutp) * ac2.i(vcinjp)) + ac1.v(coutp) + ac2.i(vcinjp)
let cmloop = -1 / (1 - 1 / ct)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let cm_db = db(cmloop)
let cm_ph = 180 / pi * cph(cmloop)

* open-loop OTA gain with its loads
let ota = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(vgp) - ac1.v(vgn))
let ota_db = db(ota)
let ota_gbw = mag(ota) * frequency

* sentinels, so that a failed measure stops the run
let ugf = 0
let ph_ugf = 1e9
let cm_ugf = 0
let cm_ph_ugf = 1e9
let gain = 1e9
let gbw = 0
meas ac ugf when loop_db=0 fall=last
meas ac ph_ugf find loop_ph at=ugf
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_ph_ugf find cm_ph at=cm_ugf
meas ac gain find ota_db at=100
meas ac gbw find ota_gbw at=10e6
if ugf = 0 | ph_ugf = 1e9 | cm_ugf = 0 | cm_ph_ugf = 1e9 | gain = 1e9 | gbw = 0
  echo "a loop-gain measure failed"
  quit 1
end

* margins wrapped into -180 to 180 degrees
let pm_deg = 180 + ph_ugf
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
let cmfb_pm_deg = 180 + cm_ph_ugf
if cmfb_pm_deg > 180
  let cmfb_pm_deg = cmfb_pm_deg - 360
end

let gain_db = gain
let ugf_mhz = ugf / 1e6
let cmfb_ugf_mhz = cm_ugf / 1e6
let gbw_mhz = gbw / 1e6
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"

* start-up from a 100 ns supply ramp, in conversion and then held in reset
let half = vdd / 2
alter @vavdd[pwl] = [ 0 0 100e-9 $&vdd ]
alter @vhigh[pwl] = [ 0 0 100e-9 $&vdd ]
alter @vcmsrc[pwl] = [ 0 0 100e-9 $&half ]
set startup = 0
foreach level 0 $&vdd
  alter @vrst[pwl] = [ 0 0 100e-9 $level ]
  tran 0.5n 2u
  let cmerr = abs((v(outp) + v(outn)) / 2 - v(vcm))
  let leave = 0
  let final = 1e9
  meas tran leave when cmerr=0.01 fall=last
  meas tran final avg cmerr from=1.9u to=2u
  if final = 1e9
    echo "the start-up measure failed"
    quit 1
  end
  if final > 0.01
    echo "outputs locked away from vcm after start-up, rst at $level V"
    quit 1
  end
  let settle = (leave - 100e-9) * 1e9
  if settle > $startup
    set startup = "$&settle"
  end
end
let startup_ns = $startup
echo "startup_ns = $&startup_ns"
.endc

.end
