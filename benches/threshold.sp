* threshold: top trip point of the quantizer in trim mode, from reference to comparator
.include $ROOT/spice/quantizer.spice
.options method=gear reltol=1e-3
.csparam vdd={vdd}
.csparam dvdd={dvdd}

* 3 delta from vref = 0.25 V. The ramp climbs 2 mV a period from 16 mV below it.
.param vref=0.25
.param top={12*vref/7}
.param ts=15.625n
.param start=-16m
.param span=32m
.param step=2m
.csparam top={top}
.csparam span={span}
.csparam ts={ts}
.csparam start={start}
.csparam step={step}

* supplies, bench reference and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 100
iibias avdd ibias 10u

* 64 MHz clock through 100 ohm, rising at 5 ns + k ts
vclock clock 0 pulse(0 {dvdd} 5n 100p 100p {ts/2-100p} {ts})
rclock clock clk 100

* integrator 1 drives the ladder in trim mode, integrator 2 sits in reset at avdd/2
vdiff diff 0 pwl(0 {top+start} {3*ts} {top+start} {(3+span/step)*ts} {top+start+span})
vmid mid 0 {vdd/2}
eplus sourcep mid diff 0 0.5
eminus sourcen mid diff 0 -0.5
rx1p sourcep x1p 100
rx1n sourcen x1n 100
rx2p mid x2p 100
rx2n mid x2n 100
vtrim trim 0 {dvdd}

xref vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd 0 reference
XQ x2p x2n x1p x1n trim clk dout6 dout5 dout4 dout3 dout2 dout1 dout0 iq ilad avdd 0 dvdd 0 quantizer

* the other reference outputs into their loads' input levels
viota1 iota1 0 0.45
viota2 iota2 0 0.45
vidac1 idac1 0 0.6
vidac2 idac2 0 0.6

* DAC switch drivers and trim logic
cload6 dout6 0 20f
cload5 dout5 0 20f
cload4 dout4 0 20f
cload3 dout3 0 20f
cload2 dout2 0 20f
cload1 dout1 0 20f
cload0 dout0 0 20f

.control
set num_threads=1
save v(clk) v(diff) v(xq.decision6) v(vcm) v(xq.ladderp) v(xq.laddern)
let tstop = (5 + span/step)*ts
tran 50p $&tstop 0 0.5n
let half = dvdd/2

* The trip lies between the sample that first decides high and the one before it.
let t_decision = -1
let t_edge = -1
let sampled = -1
meas tran t_decision when v(xq.decision6)=half rise=1 td=$&ts
let tfind = t_decision - 10n
meas tran t_edge when v(clk)=half rise=1 td=$&tfind
meas tran sampled find v(diff) at=t_edge
let cm_ladder = mean((v(xq.ladderp) + v(xq.laddern))/2)
let vcm_error_mv = 1000*abs(v(vcm)[0] - vdd/2)
let ladder_cm_error_mv = 1000*abs(cm_ladder - vdd/2)
let first_sample = 5n + 3*ts
if ( t_decision < 0 ) | ( t_edge < first_sample ) | ( sampled < 0 )
  echo "error: no trip within the ramp, or a measure did not run"
  quit 1
end
if ( vcm_error_mv > 30 ) | ( ladder_cm_error_mv > 30 )
  echo "error: vcm or the ladder common mode is off by $&vcm_error_mv mV or $&ladder_cm_error_mv mV"
  quit 1
end
let top_error_mv = 1000*(sampled - step/2 - top)
echo "top_error_mv = $&top_error_mv"
.endc
.end
