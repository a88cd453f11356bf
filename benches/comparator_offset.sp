* comparator_offset: trip points of one comparator under a slow differential ramp

.options method=gear reltol=1e-4
.csparam dvdd={dvdd}

* supplies and preamplifier bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd vbn 10u
XMD vbn vbn 0 0 sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* clock, 64 MHz through the buffer's output resistance
vclock clock 0 pulse(0 {dvdd} 2n 100p 100p 7.7125n 15.625n)
rclock clock clk 200

* differential ramp -20 mV to +20 mV and back, 0.5 mV per clock period
vramp ramp 0 pwl(0 -0.02 50n -0.02 1300n 0.02 1350n 0.02 2600n -0.02 2650n -0.02)
vmid mid 0 {vdd/2}
eplus sourcep mid ramp 0 0.5
eminus sourcen mid ramp 0 -0.5

* ladder tap impedance
rtapp sourcep inp 15k
rtapn sourcen inn 15k
ctapp inp 0 5f
ctapn inn 0 5f

XDUT inp inn clk outp outn vbn avdd 0 dvdd 0 comparator

* DAC latch input
cloadp outp 0 3f
cloadn outn 0 3f

.tran 50p 2650n
.control
set num_threads=1
save v(outp) v(ramp) v(clk)
run
let half = dvdd/2
meas tran t_rise when v(outp)=half rise=1 td=100n
meas tran t_fall when v(outp)=half fall=1 td=1325n
if ( t_rise < 100n ) | ( t_rise > 1325n ) | ( t_fall < 1325n )
  echo "error: no trip found"
  quit 1
end
meas tran ramp_rise find v(ramp) at=t_rise
meas tran ramp_fall find v(ramp) at=t_fall
let trip_rise_mv = 1000*ramp_rise
let trip_fall_mv = 1000*ramp_fall
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
.endc
.end
