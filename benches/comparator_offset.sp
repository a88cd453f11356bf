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

* differential ramp -25 mV to +25 mV and back, 0.25 mV per clock period
vramp ramp 0 pwl(0 -0.025 20n -0.025 3145n 0.025 3200n 0.025 6325n -0.025 6400n -0.025)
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

.tran 20p 6400n
.control
save v(outp) v(ramp) v(clk)
run
let half = dvdd/2
meas tran t_rise when v(outp)=half rise=1 td=100n
meas tran t_fall when v(outp)=half fall=1 td=3200n
if ( t_rise < 100n ) | ( t_rise > 3200n ) | ( t_fall < 3200n )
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
