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

* trim code and reset, set by the control section
Vt3 t3src 0 dc 0 pwl(0 0 1 0)
Vt2 t2src 0 dc 0 pwl(0 0 1 0)
Vt1 t1src 0 dc 0 pwl(0 0 1 0)
Vt0 t0src 0 dc 0 pwl(0 0 1 0)
Rt3 t3src trim3 100
Rt2 t2src trim2 100
Rt1 t1src trim1 100
Rt0 t0src trim0 100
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
* C2 follows the code, and Rrst closes to Rr and its switch in reset
Cr2p cvgp cmidp 0.5p
Cr2n cvgn cmidn 0.5p
Rrstp cvgp cmidp 1e12
Rrstn cvgn cmidn 1e12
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

* operating point near that of every corner
* Without these the DC solution in reset fell back to a transient operating
* point, which is slow and takes each source at its time-zero value.
.nodeset v(xdut.xamp.foldn)={vdd-0.23}
.nodeset v(xdut.xamp.foldp)={vdd-0.23}
.nodeset v(xdut.xamp.o1n)={vdd-0.55}
.nodeset v(xdut.xamp.o1p)={vdd-0.55}
.nodeset v(xdut.xamp.sinkn)={0.21}
.nodeset v(xdut.xamp.sinkp)={0.21}
.nodeset v(xdut.xamp.tail)={vdd/2-0.33}
.nodeset v(xdut.xamp.vbp)={vdd-0.56}
.nodeset v(xdut.xamp.vbpc)={vdd-0.73}
.nodeset v(xdut.xamp.vbnc)={0.57}
.nodeset v(xdut.xamp.cmctl)={vdd-0.47}
.nodeset v(xdut.xamp.cmref)={vdd-0.47}
.nodeset v(xdut.xamp.cmtail)={vdd/2-0.49}
.nodeset v(xdut.xamp.cmslow)={vdd-0.71}
.nodeset v(xdut.xamp.cmsref)={vdd-0.66}
.nodeset v(xdut.xamp.cmstail)={vdd/2-0.52}
.nodeset v(xdut.xamp.cmsense)={vdd/2}
.nodeset v(xdut.xamp.zp)={vdd/2}
.nodeset v(xdut.xamp.zn)={vdd/2}
.nodeset v(xcm.foldn)={vdd-0.23}
.nodeset v(xcm.foldp)={vdd-0.23}
.nodeset v(xcm.o1n)={vdd-0.55}
.nodeset v(xcm.o1p)={vdd-0.55}
.nodeset v(xcm.sinkn)={0.21}
.nodeset v(xcm.sinkp)={0.21}
.nodeset v(xcm.tail)={vdd/2-0.33}
.nodeset v(xcm.vbp)={vdd-0.56}
.nodeset v(xcm.vbpc)={vdd-0.73}
.nodeset v(xcm.vbnc)={0.57}
.nodeset v(xcm.cmctl)={vdd-0.47}
.nodeset v(xcm.cmref)={vdd-0.47}
.nodeset v(xcm.cmtail)={vdd/2-0.49}
.nodeset v(xcm.cmslow)={vdd-0.71}
.nodeset v(xcm.cmsref)={vdd-0.66}
.nodeset v(xcm.cmstail)={vdd/2-0.52}
.nodeset v(xcm.cmsense)={vdd/2}
.nodeset v(xcm.zp)={vdd/2}
.nodeset v(xcm.zn)={vdd/2}
.nodeset v(outp)={vdd/2}
.nodeset v(outn)={vdd/2}
.nodeset v(vgp)={vdd/2}
.nodeset v(vgn)={vdd/2}
.nodeset v(xdut.midp)={vdd/2}
.nodeset v(xdut.midn)={vdd/2}
.nodeset v(xdut.resetp)={vdd/2}
.nodeset v(xdut.resetn)={vdd/2}
.nodeset v(coutp)={vdd/2}
.nodeset v(coutn)={vdd/2}
.nodeset v(cvgp)={vdd/2}
.nodeset v(cvgn)={vdd/2}
.nodeset v(cmidp)={vdd/2}
.nodeset v(cmidn)={vdd/2}

.control
* worst figures over codes 0, 8 and 15, in conversion and in reset
let cm_limit_mv = 20
let pm_deg = 1e9
let pm_code = -1
let reset_pm_deg = 1e9
let reset_pm_code = -1
let cmfb_pm_deg = 1e9
let cmfb_pm_code = -1
let gain_db = 1e9
let gbw_mhz = 1e9
let ugf_mhz = 0
let reset_ugf_mhz = 0
let cmfb_ugf_mhz = 0
let cm_error_mv = 0
let idd_ua = 0
let offset_mv = 0

foreach code 0 8 15
  let b3 = floor($code / 8)
  let b2 = floor($code / 4) - 2 * b3
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b0 = $code - 2 * floor($code / 2)
  let level3 = b3 * vdd
  let level2 = b2 * vdd
  let level1 = b1 * vdd
  let level0 = b0 * vdd
  alter @vt3[dc] = $&level3
  alter @vt2[dc] = $&level2
  alter @vt1[dc] = $&level1
  alter @vt0[dc] = $&level0
  alter @vt3[pwl] = [ 0 $&level3 1 $&level3 ]
  alter @vt2[pwl] = [ 0 $&level2 1 $&level2 ]
  alter @vt1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vt0[pwl] = [ 0 $&level0 1 $&level0 ]
  let c2 = 0.5e-12 * (155 + 6 * $code) / 203
  alter cr2p = $&c2
  alter cr2n = $&c2

  foreach reset 0 1
    let rst_level = $reset * vdd
    alter @vrst[dc] = $&rst_level
    alter @vrst[pwl] = [ 0 $&rst_level 1 $&rst_level ]
    if $reset = 1
      alter rrstp = 6k
      alter rrstn = 6k
    else
      alter rrstp = 1e12
      alter rrstn = 1e12
    end

    * operating point, both amplifiers centred on vcm
    op
    let cm_dut = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
    let cm_bare = abs((v(coutp) + v(coutn)) / 2 - v(vcm)) * 1000
    let cm_input = abs((v(vgp) + v(vgn)) / 2 - v(vcm)) * 1000
    if cm_dut > cm_error_mv
      let cm_error_mv = cm_dut
    end
    if cm_bare > cm_error_mv
      let cm_error_mv = cm_bare
    end
    if cm_input > cm_error_mv
      let cm_error_mv = cm_input
    end
    if cm_error_mv > cm_limit_mv
      echo "code $code, reset $reset: a common mode lies $&cm_error_mv mV from vcm"
      quit 1
    end
    if $code = 8 & $reset = 0
      let idd_ua = -i(vavdd) * 1e6
      let offset_mv = (v(vgp) - v(vgn)) * 1000
    end

    alter vinjp acmag=1
    alter vinjn acmag=1
    alter vcinjp acmag=1
    alter vcinjn acmag=1
    alter iinjp acmag=0
    alter iinjn acmag=0
    alter icinjp acmag=0
    alter icinjn acmag=0
    ac dec 40 10 10g
    set voltage_run = $curplot
    alter vinjp acmag=0
    alter vinjn acmag=0
    alter vcinjp acmag=0
    alter vcinjn acmag=0
    alter iinjp acmag=1
    alter iinjn acmag=-1
    alter icinjp acmag=1
    alter icinjn acmag=1
    ac dec 40 10 10g
    set current_run = $curplot

    * return ratios from the two runs
    let dt = 2 * ({$voltage_run}.i(vinjp) * v(outp) - {$voltage_run}.v(outp) * i(vinjp)) + {$voltage_run}.v(outp) + i(vinjp)
    let loop = -1 / (1 - 1 / dt)
    let ct = 2 * ({$voltage_run}.i(vcinjp) * v(coutp) - {$voltage_run}.v(coutp) * i(vcinjp)) + {$voltage_run}.v(coutp) + i(vcinjp)
    let cmloop = -1 / (1 - 1 / ct)
    let loop_db = db(loop)
    let loop_ph = 180 / pi * cph(loop)
    let cm_db = db(cmloop)
    let cm_ph = 180 / pi * cph(cmloop)

    * open-loop OTA gain with its loads
    let ota = ({$voltage_run}.v(outp) - {$voltage_run}.v(outn)) / ({$voltage_run}.v(vgp) - {$voltage_run}.v(vgn))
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
      echo "code $code, reset $reset: a loop-gain measure failed"
      quit 1
    end

    * margins wrapped into -180 to 180 degrees
    let margin = 180 + ph_ugf
    if margin > 180
      let margin = margin - 360
    end
    let cm_margin = 180 + cm_ph_ugf
    if cm_margin > 180
      let cm_margin = cm_margin - 360
    end
    echo "code $code, reset $reset: margin $&margin deg at $&ugf Hz, common mode $&cm_margin deg at $&cm_ugf Hz"

    if $reset = 1
      if margin < reset_pm_deg
        let reset_pm_deg = margin
        let reset_pm_code = $code
        let reset_ugf_mhz = ugf / 1e6
      end
    else
      if margin < pm_deg
        let pm_deg = margin
        let pm_code = $code
        let ugf_mhz = ugf / 1e6
      end
      if gain < gain_db
        let gain_db = gain
      end
      if gbw / 1e6 < gbw_mhz
        let gbw_mhz = gbw / 1e6
      end
    end
    if cm_margin < cmfb_pm_deg
      let cmfb_pm_deg = cm_margin
      let cmfb_pm_code = $code
      let cmfb_ugf_mhz = cm_ugf / 1e6
    end
  end
end

if pm_code < 0 | reset_pm_code < 0 | cmfb_pm_code < 0
  echo "no code gave a margin"
  quit 1
end
echo "cm_limit_mv = $&cm_limit_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "pm_code = $&pm_code"
echo "ugf_mhz = $&ugf_mhz"
echo "reset_pm_deg = $&reset_pm_deg"
echo "reset_pm_code = $&reset_pm_code"
echo "reset_ugf_mhz = $&reset_ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_pm_code = $&cmfb_pm_code"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"

* start-up from a 100 ns supply ramp at code 8, in conversion and then held in reset
let half = vdd / 2
alter @vavdd[pwl] = [ 0 0 100e-9 $&vdd ]
alter @vcmsrc[pwl] = [ 0 0 100e-9 $&half ]
alter @vt3[pwl] = [ 0 0 100e-9 $&vdd ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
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
