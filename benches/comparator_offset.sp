* comparator_offset: trip points of the top comparator under a slow differential ramp

* A free time step (0.5 ns print step) moved the trip points by 0.01 mV against 50 ps steps, at a
* third of the CPU time. reltol 1e-3 stopped two of 30 samples with "timestep too small" on vbn.
.options method=gear reltol=1e-4 klu
.csparam vdd={vdd}
.csparam dvdd={dvdd}

* supplies and preamplifier bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd vbn 10u
XMD vbn vbn 0 0 sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* clock, 64 MHz through the buffer's output resistance
vclock clock 0 pulse(0 {dvdd} 2n 100p 100p 7.7125n 15.625n)
rclock clock clk 200

* differential ramp -16 mV to +16 mV and back, 0.5 mV per clock period
vramp ramp 0 pwl(0 -0.016 50n -0.016 1050n 0.016 1100n 0.016 2100n -0.016 2150n -0.016)
vmid mid 0 {vdd/2}
eplus sourcep mid ramp 0 0.5
eminus sourcen mid ramp 0 -0.5

* the top comparator's taps, six ladder units (21.4 kOhm) from each quantizer input
XRP1 sourcep p1 0 rppd w=1u l=13.63u b=0 m=1
XRP2 p1 p2 0 rppd w=1u l=13.63u b=0 m=1
XRP3 p2 p3 0 rppd w=1u l=13.63u b=0 m=1
XRP4 p3 p4 0 rppd w=1u l=13.63u b=0 m=1
XRP5 p4 p5 0 rppd w=1u l=13.63u b=0 m=1
XRP6 p5 inp 0 rppd w=1u l=13.63u b=0 m=1
XRN1 sourcen n1 0 rppd w=1u l=13.63u b=0 m=1
XRN2 n1 n2 0 rppd w=1u l=13.63u b=0 m=1
XRN3 n2 n3 0 rppd w=1u l=13.63u b=0 m=1
XRN4 n3 n4 0 rppd w=1u l=13.63u b=0 m=1
XRN5 n4 n5 0 rppd w=1u l=13.63u b=0 m=1
XRN6 n5 inn 0 rppd w=1u l=13.63u b=0 m=1

XDUT inp inn clk outp outn vbn avdd 0 dvdd 0 comparator

* DAC latch input
cloadp outp 0 3f
cloadn outn 0 3f

.tran 0.5n 2150n
.control
set num_threads=1
save v(outp) v(ramp) v(inp) v(inn)
run
let half = dvdd/2

* A measure that does not run keeps its sentinel, and the bench fails.
let t_rise = -1
let t_fall = -1
let ramp_rise = 1
let ramp_fall = 1
let cm_in = -1
meas tran t_rise when v(outp)=half rise=1 td=60n
meas tran t_fall when v(outp)=half fall=1 td=1075n
meas tran ramp_rise find v(ramp) at=t_rise
meas tran ramp_fall find v(ramp) at=t_fall
meas tran cm_in avg v(inp) from=60n to=2100n
let cm_error_mv = 1000*abs(cm_in - vdd/2)
if ( t_rise < 60n ) | ( t_rise > 1075n ) | ( t_fall < 1075n ) | ( abs(ramp_rise) > 0.0159 ) | ( abs(ramp_fall) > 0.0159 )
  echo "error: a trip point lies outside the ramp or a measure did not run"
  quit 1
end
if cm_error_mv > 20
  echo "error: the input common mode is $&cm_error_mv mV from vcm"
  quit 1
end
let trip_rise_mv = 1000*ramp_rise
let trip_fall_mv = 1000*ramp_fall
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
.endc
.end
