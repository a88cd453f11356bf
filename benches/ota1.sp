OTA1 loop gain in the first integrator

.include $ROOT/spice/integrator1.spice
.options method=gear reltol=1e-4
* The trim switches leave their capacitor plates floating when open.
.options rshunt=1e10
.param c1nom=4.617p
.csparam vdd={vdd}
.csparam c1nom={c1nom}

* supplies and references
* flat until the start-up transient sets their ramps, so that a
* transient operating point still sees the full supply
Vavdd avdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcmsrc vcmsrc 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Rvcm vcmsrc vcm 1k
Ibias 0 ibias 10u

* trim code and reset, code 8 in conversion
* Vramp stays flat until the start-up transient turns it into the supply ramp.
Vt3 t3 ramp dc {vdd}
Vramp ramp 0 dc 0 pwl(0 0 1 0)
Vt2 t2 0 dc 0
Vt1 t1 0 dc 0
Vt0 t0 0 dc 0
Vrst rstsrc ramp dc 0
Rt3 t3 trim3 100
Rt2 t2 trim2 100
Rt1 t1 trim1 100
Rt0 t0 trim0 100
Rsearch 0 search 100
Rrst rstsrc rst 100

* inputs at vcm through the driver resistance
Rsp vcmsrc inp 100
Rsn vcmsrc inn 100

Xdut inp inn vgp vgn outp outn fbp fbn trim3 trim2 trim1 trim0 search rst vcm ibias avdd 0 integrator1

* DAC1 output and wire at the virtual grounds
Cdacp vgp 0 0.32p
Cdacn vgn 0 0.32p

* integrator 2 input, quantizer and wire at the outputs
R21p outp vcmsrc 13k
R21n outn vcmsrc 13k
Cloadp outp 0 0.17p
Cloadn outn 0 0.17p

* DC path across the integrating capacitors, which the modulator loop
* gives in use, so that the OTA offset does not rail the outputs
Rdcp vgp fbn 2Meg
Rdcn vgn fbp 2Meg

* differential loop break (Tian)
Vinjp outp fbp dc 0 ac 1
Vinjn outn fbn dc 0 ac 1 180
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* common-mode loop, broken at the sense ports of a bare OTA1
* Cr1p and Cr1n follow the code as C1 = c1nom (0.775 + 0.03 code).
Vavdd2 avdd2 0 {vdd}
Ibias2 0 ibias2 10u
Rr1p vcmsrc cvgp 10k
Rr1n vcmsrc cvgn 10k
Cr1p cvgp coutn {1.015*c1nom}
Cr1n cvgn coutp {1.015*c1nom}
Rrdcp cvgp coutn 2Meg
Rrdcn cvgn coutp 2Meg
Crdp cvgp 0 0.32p
Crdn cvgn 0 0.32p
Xcm cvgp cvgn coutp coutn csenp csenn vcm ibias2 avdd2 0 integrator1_ota
Rr21p coutp vcmsrc 13k
Rr21n coutn vcmsrc 13k
Crlp coutp 0 0.17p
Crln coutn 0 0.17p
Vcinjp coutp csenp dc 0 ac 1
Vcinjn coutn csenn dc 0 ac 1
Icinjp 0 coutp dc 0 ac 0
Icinjn 0 coutn dc 0 ac 0

* Without these the operating point at slow_cold falls back to a transient one.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(coutp)={vdd/2} v(coutn)={vdd/2}
.nodeset v(vgp)={vdd/2} v(vgn)={vdd/2} v(cvgp)={vdd/2} v(cvgn)={vdd/2}

* inner nodes of OTA1 at each supply, named as in the schematic and as in the extracted netlist
* With them every operating point converges by plain Newton iteration in a fraction of a second.
* Without them it went through gmin and source stepping, and in reset at slow_cold it fell back to
* a transient operating point that stopped with the outputs at a rail. The values are literal,
* because ngspice rejects an expression on a node that the netlist lacks.
.if (vdd < 1.1)
.nodeset v(xdut.xamp.cmslow)=0.55 v(xdut.xamp.cmsref)=0.53 v(xdut.xamp.o1n)=0.53 v(xdut.xamp.o1p)=0.53 v(xdut.xamp.cmbal)=0.53 v(xdut.xamp.cmref)=0.53
.nodeset v(xdut.xamp.foldn)=0.84 v(xdut.xamp.foldp)=0.84 v(xdut.xamp.tail)=0.24 v(xdut.xamp.cmstail)=0.18 v(xdut.xamp.cmtail)=0.17 v(xdut.xamp.cmn)=0.44
.nodeset v(xdut.xamp_cmslow)=0.55 v(xdut.xamp_cmsref)=0.53 v(xdut.xamp_o1n)=0.53 v(xdut.xamp_o1p)=0.53 v(xdut.xamp_cmbal)=0.53 v(xdut.xamp_cmref)=0.53
.nodeset v(xdut.xamp_foldn)=0.84 v(xdut.xamp_foldp)=0.84 v(xdut.xamp_tail)=0.24 v(xdut.xamp_cmstail)=0.18 v(xdut.xamp_cmtail)=0.17 v(xdut.xamp_cmn)=0.44
.nodeset v(xcm.cmslow)=0.55 v(xcm.cmsref)=0.53 v(xcm.o1n)=0.53 v(xcm.o1p)=0.53 v(xcm.cmbal)=0.53 v(xcm.cmref)=0.53
.nodeset v(xcm.foldn)=0.84 v(xcm.foldp)=0.84 v(xcm.tail)=0.24 v(xcm.cmstail)=0.18 v(xcm.cmtail)=0.17 v(xcm.cmn)=0.44
.elseif (vdd > 1.25)
.nodeset v(xdut.xamp.cmslow)=0.85 v(xdut.xamp.cmsref)=0.85 v(xdut.xamp.o1n)=0.85 v(xdut.xamp.o1p)=0.85 v(xdut.xamp.cmbal)=0.85 v(xdut.xamp.cmref)=0.85
.nodeset v(xdut.xamp.foldn)=1.06 v(xdut.xamp.foldp)=1.06 v(xdut.xamp.tail)=0.41 v(xdut.xamp.cmstail)=0.36 v(xdut.xamp.cmtail)=0.35 v(xdut.xamp.cmn)=0.37
.nodeset v(xdut.xamp_cmslow)=0.85 v(xdut.xamp_cmsref)=0.85 v(xdut.xamp_o1n)=0.85 v(xdut.xamp_o1p)=0.85 v(xdut.xamp_cmbal)=0.85 v(xdut.xamp_cmref)=0.85
.nodeset v(xdut.xamp_foldn)=1.06 v(xdut.xamp_foldp)=1.06 v(xdut.xamp_tail)=0.41 v(xdut.xamp_cmstail)=0.36 v(xdut.xamp_cmtail)=0.35 v(xdut.xamp_cmn)=0.37
.nodeset v(xcm.cmslow)=0.85 v(xcm.cmsref)=0.85 v(xcm.o1n)=0.85 v(xcm.o1p)=0.85 v(xcm.cmbal)=0.85 v(xcm.cmref)=0.85
.nodeset v(xcm.foldn)=1.06 v(xcm.foldp)=1.06 v(xcm.tail)=0.41 v(xcm.cmstail)=0.36 v(xcm.cmtail)=0.35 v(xcm.cmn)=0.37
.else
.nodeset v(xdut.xamp.cmslow)=0.7 v(xdut.xamp.cmsref)=0.7 v(xdut.xamp.o1n)=0.7 v(xdut.xamp.o1p)=0.7 v(xdut.xamp.cmbal)=0.7 v(xdut.xamp.cmref)=0.7
.nodeset v(xdut.xamp.foldn)=0.93 v(xdut.xamp.foldp)=0.93 v(xdut.xamp.tail)=0.35 v(xdut.xamp.cmstail)=0.29 v(xdut.xamp.cmtail)=0.28 v(xdut.xamp.cmn)=0.39
.nodeset v(xdut.xamp_cmslow)=0.7 v(xdut.xamp_cmsref)=0.7 v(xdut.xamp_o1n)=0.7 v(xdut.xamp_o1p)=0.7 v(xdut.xamp_cmbal)=0.7 v(xdut.xamp_cmref)=0.7
.nodeset v(xdut.xamp_foldn)=0.93 v(xdut.xamp_foldp)=0.93 v(xdut.xamp_tail)=0.35 v(xdut.xamp_cmstail)=0.29 v(xdut.xamp_cmtail)=0.28 v(xdut.xamp_cmn)=0.39
.nodeset v(xcm.cmslow)=0.7 v(xcm.cmsref)=0.7 v(xcm.o1n)=0.7 v(xcm.o1p)=0.7 v(xcm.cmbal)=0.7 v(xcm.cmref)=0.7
.nodeset v(xcm.foldn)=0.93 v(xcm.foldp)=0.93 v(xcm.tail)=0.35 v(xcm.cmstail)=0.29 v(xcm.cmtail)=0.28 v(xcm.cmn)=0.39
.endif

.control
echo "c1nom_pf = $&c1nom"

* Results are kept in variables, because every analysis opens a new plot.
set offset_mv = 0
set cm_worst_mv = 0
foreach code 0 8 15 99
  if $code = 99
    alter vt3 dc = $&vdd
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
    alter vrst dc = $&vdd
  else
    let bits = $code
    let level = vdd * floor(bits / 8)
    alter vt3 dc = $&level
    let bits = bits - 8 * floor(bits / 8)
    let level = vdd * floor(bits / 4)
    alter vt2 dc = $&level
    let bits = bits - 4 * floor(bits / 4)
    let level = vdd * floor(bits / 2)
    alter vt1 dc = $&level
    let level = vdd * (bits - 2 * floor(bits / 2))
    alter vt0 dc = $&level
    let c1 = c1nom * (0.775 + 0.03 * $code)
    alter cr1p = $&c1
    alter cr1n = $&c1
  end

  * operating point, with each common mode checked against vcm
  * The code moves no DC node, so codes 0 and 15 skip this extra operating point.
  if $code = 8 | $code = 99
    op
    let offset = (v(vgp) - v(vgn)) * 1000
    let cm_out = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
    let cm_in = abs((v(vgp) + v(vgn)) / 2 - v(vcm)) * 1000
    let cm_copy = abs((v(coutp) + v(coutn)) / 2 - v(vcm)) * 1000
    echo "code $code: offset $&offset mV, common modes out $&cm_out in $&cm_in copy $&cm_copy mV"
    let worst = $offset_mv
    if abs(offset) > abs(worst)
      set offset_mv = "$&offset"
    end
    let worst = max($cm_worst_mv, max(cm_out, max(cm_in, cm_copy)))
    set cm_worst_mv = "$&worst"
    if $code = 8
      let idd_ua = -i(vavdd) * 1e6
      echo "idd_ua = $&idd_ua"
    end
  end

  alter vinjp acmag=1
  alter vinjn acmag=1
  alter vcinjp acmag=1
  alter vcinjn acmag=1
  alter iinjp acmag=0
  alter iinjn acmag=0
  alter icinjp acmag=0
  alter icinjn acmag=0
  ac dec 15 100 2g
  alter vinjp acmag=0
  alter vinjn acmag=0
  alter vcinjp acmag=0
  alter vcinjn acmag=0
  alter iinjp acmag=1
  alter iinjn acmag=-1
  alter icinjp acmag=1
  alter icinjn acmag=1
  ac dec 15 100 2g
end

* return ratios of each pair of AC runs (plots ac1 to ac8)
set gain_db = 1e9
set pm_deg = 1e9
set cmfb_pm_deg = 1e9
foreach pass 1 2 3 4
  if $pass = 1
    setplot ac2
    let ia = ac1.i(vinjp)
    let va = ac1.v(outp)
    let cia = ac1.i(vcinjp)
    let cva = ac1.v(coutp)
    let ota = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(vgp) - ac1.v(vgn))
  end
  if $pass = 2
    setplot ac4
    let ia = ac3.i(vinjp)
    let va = ac3.v(outp)
    let cia = ac3.i(vcinjp)
    let cva = ac3.v(coutp)
    let ota = (ac3.v(outp) - ac3.v(outn)) / (ac3.v(vgp) - ac3.v(vgn))
  end
  if $pass = 3
    setplot ac6
    let ia = ac5.i(vinjp)
    let va = ac5.v(outp)
    let cia = ac5.i(vcinjp)
    let cva = ac5.v(coutp)
    let ota = (ac5.v(outp) - ac5.v(outn)) / (ac5.v(vgp) - ac5.v(vgn))
  end
  if $pass = 4
    setplot ac8
    let ia = ac7.i(vinjp)
    let va = ac7.v(outp)
    let cia = ac7.i(vcinjp)
    let cva = ac7.v(coutp)
    let ota = (ac7.v(outp) - ac7.v(outn)) / (ac7.v(vgp) - ac7.v(vgn))
  end
  let dt = 2 * (ia * v(outp) - va * i(vinjp)) + va + i(vinjp)
  let loop_db = db(-1 / (1 - 1 / dt))
  let loop_ph = 180 / pi * cph(-1 / (1 - 1 / dt))
  let ct = 2 * (cia * v(coutp) - cva * i(vcinjp)) + cva + i(vcinjp)
  let cm_db = db(-1 / (1 - 1 / ct))
  let cm_ph = 180 / pi * cph(-1 / (1 - 1 / ct))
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
    echo "a loop-gain measure failed in pass $pass"
    quit 1
  end

  * margins wrapped into -180 to 180 degrees
  let pm = 180 + ph_ugf
  if pm > 180
    let pm = pm - 360
  end
  let cm_pm = 180 + cm_ph_ugf
  if cm_pm > 180
    let cm_pm = cm_pm - 360
  end
  let ugf_mhz = ugf / 1e6
  let cm_ugf_mhz = cm_ugf / 1e6
  echo "pass $pass: gain $&gain dB, margin $&pm deg at $&ugf_mhz MHz, common mode $&cm_pm deg at $&cm_ugf_mhz MHz"
  if $pass = 2
    let gbw_mhz = gbw / 1e6
    echo "ugf_mhz = $&ugf_mhz"
    echo "cmfb_ugf_mhz = $&cm_ugf_mhz"
    echo "gbw_mhz = $&gbw_mhz"
  end
  if $pass = 4
    echo "reset_pm_deg = $&pm"
    echo "reset_ugf_mhz = $&ugf_mhz"
  else
    let worst = min($gain_db, gain)
    set gain_db = "$&worst"
    let worst = min($pm_deg, pm)
    set pm_deg = "$&worst"
    let worst = min($cmfb_pm_deg, cm_pm)
    set cmfb_pm_deg = "$&worst"
  end
end
echo "gain_db = $gain_db"
echo "pm_deg = $pm_deg"
echo "cmfb_pm_deg = $cmfb_pm_deg"
echo "offset_mv = $offset_mv"

* A common mode far from vcm means a wrong operating point, and every figure above with it.
echo "cm_error_mv = $cm_worst_mv"
let worst = $cm_worst_mv
if worst > 30
  echo "a common mode lies more than 30 mV from vcm"
  quit 1
end

* start-up from a 100 ns supply ramp in reset at code 8, as at power-up
alter vrst dc = 0
alter vt3 dc = 0
let half = vdd / 2
alter @vavdd[pwl] = [ 0 0 100e-9 $&vdd ]
alter @vramp[pwl] = [ 0 0 100e-9 $&vdd ]
alter @vcmsrc[pwl] = [ 0 0 100e-9 $&half ]
tran 1n 1u 0 2n
let cmerr = abs((v(outp) + v(outn)) / 2 - v(vcm))
let leave = 0
let final = 1e9
meas tran leave when cmerr=0.01 fall=last
meas tran final avg cmerr from=0.9u to=1u
if final = 1e9
  echo "the start-up measure failed"
  quit 1
end
if final > 0.01
  echo "outputs locked away from vcm after start-up"
  quit 1
end
let startup_ns = (leave - 100e-9) * 1e9
if startup_ns < 0
  let startup_ns = 0
end
echo "startup_ns = $&startup_ns"
.endc

.end
