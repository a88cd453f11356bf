* quantizer: seven trip points, decision time at 5 mV overdrive and supply current

.include $ROOT/spice/quantizer.spice
.options method=gear reltol=1e-3
.csparam dvdd={dvdd}

* A run starts below the lowest threshold, visits thresholds -3 to +3 steps of 142.86 mV
* going up (cycles 1 to 7), jumps above the highest and visits them again going down (cycles
* 9 to 15). Each comparator thus makes one decision coming from below and one from above.
* The input moves 1.5 ns after a rising edge and has a whole period to settle before it is
* sampled.
.param d0=-0.571429 d1=-0.428571 d2=-0.285714 d3=-0.142857 d4=0 d5=0.142857 d6=0.285714
+ d7=0.428571 d8=0.571429 d9=0.428571 d10=0.285714 d11=0.142857 d12=0 d13=-0.142857
+ d14=-0.285714 d15=-0.428571

* supplies and bias currents
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 10u

* ladder current, vref over seven ladder units (25 kOhm) as in the reference
vref reftop 0 0.25
XRREF1 reftop ref1 0 rppd w=1u l=13.63u b=0 m=1
XRREF2 ref1 ref2 0 rppd w=1u l=13.63u b=0 m=1
XRREF3 ref2 ref3 0 rppd w=1u l=13.63u b=0 m=1
XRREF4 ref3 ref4 0 rppd w=1u l=13.63u b=0 m=1
XRREF5 ref4 ref5 0 rppd w=1u l=13.63u b=0 m=1
XRREF6 ref5 ref6 0 rppd w=1u l=13.63u b=0 m=1
XRREF7 ref6 refsense 0 rppd w=1u l=13.63u b=0 m=1
vsense refsense 0 0
fladder avdd ilad vsense 1

* clock, 64 MHz with 100 ps edges, rising at 8.8 ns + j 15.625 ns
vclock clock 0 pulse(0 {dvdd} 8.8125n 100p 100p 7.7125n 15.625n)
rclock clock clk 100

* differential input
vdiff diff 0 pwl(0 {d0} 10.31n {d0} 10.41n {d1} 25.94n {d1} 26.04n {d2} 41.56n {d2} 41.66n {d3} 
+ 57.19n {d3} 57.29n {d4} 72.81n {d4} 72.91n {d5} 88.44n {d5} 88.54n {d6} 
+ 104.1n {d6} 104.2n {d7} 119.7n {d7} 119.8n {d8} 135.3n {d8} 135.4n {d9} 
+ 150.9n {d9} 151n {d10} 166.6n {d10} 166.7n {d11} 182.2n {d11} 182.3n {d12} 
+ 197.8n {d12} 197.9n {d13} 213.4n {d13} 213.5n {d14} 229.1n {d14} 229.2n {d15})
vmid mid 0 {vdd/2}
eplus sourcep mid diff 0 0.5
eminus sourcen mid diff 0 -0.5

* OTA2 and OTA1 closed-loop output resistance
rx2p sourcep x2p 100
rx2n sourcen x2n 100
rx1p mid x1p 100
rx1n mid x1n 100
rtrim trim 0 1k

XQ x2p x2n x1p x1n trim clk dout6 dout5 dout4 dout3 dout2 dout1 dout0 ibias ilad avdd 0 dvdd 0 quantizer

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
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xq.decision0) v(xq.decision1) v(xq.decision2) v(xq.decision3) v(xq.decision4)
+ v(xq.decision5) v(xq.decision6) i(vavdd) i(vdvdd)
let half = dvdd/2
let ideal = (vector(7) - 3)*0.142857
let lowup = vector(7)*0 - 0.032
let highup = vector(7)*0 + 0.032
let lowdown = vector(7)*0 - 0.032
let highdown = vector(7)*0 + 0.032

* Bisection of the trip points in both directions. Whole vectors are assigned only while
* the constants plot is current, indexed elements from any plot.
let pass = 0
while pass < 8
  let up = ideal + (lowup + highup)/2
  let down = ideal + (lowdown + highdown)/2
  let j = 0
  while j < 7
    let k = j + 1
    let level = up[j]
    alterparam d$&k = $&level
    let k = 15 - j
    let level = down[j]
    alterparam d$&k = $&level
    let j = j + 1
  end
  reset
  tran 50p 259n 0 0.5n
  let j = 0
  while j < 7
    let tread = 8.8125n + (j + 2)*15.625n - 0.3n
    let level = -1
    meas tran level find v(dout$&j) at=$&tread
    if level < 0
      echo "error: dout$&j not read"
      quit 1
    end
    if level > half
      let highup[j] = (lowup[j] + highup[j])/2
    else
      let lowup[j] = (lowup[j] + highup[j])/2
    end
    let tread = 8.8125n + (16 - j)*15.625n - 0.3n
    let level = -1
    meas tran level find v(dout$&j) at=$&tread
    if level < 0
      echo "error: dout$&j not read"
      quit 1
    end
    if level > half
      let highdown[j] = (lowdown[j] + highdown[j])/2
    else
      let lowdown[j] = (lowdown[j] + highdown[j])/2
    end
    let j = j + 1
  end
  destroy all
  let pass = pass + 1
end

let tripup = (lowup + highup)/2
let tripdown = (lowdown + highdown)/2
let j = 0
while j < 7
  if ( abs(tripup[j]) > 0.0315 ) | ( abs(tripdown[j]) > 0.0315 )
    echo "error: a trip point lies outside the search window of +-32 mV"
    quit 1
  end
  let j = j + 1
end
* A trip point is the mean of both directions, history_mv the largest difference between them.
let trip = 500*(tripup + tripdown)
let spread = 1000*abs(tripup - tripdown)
let trip_m3_mv = trip[0]
let trip_m2_mv = trip[1]
let trip_m1_mv = trip[2]
let trip_0_mv = trip[3]
let trip_p1_mv = trip[4]
let trip_p2_mv = trip[5]
let trip_p3_mv = trip[6]
let history_mv = vecmax(spread)
echo "trip_m3_mv = $&trip_m3_mv"
echo "trip_m2_mv = $&trip_m2_mv"
echo "trip_m1_mv = $&trip_m1_mv"
echo "trip_0_mv = $&trip_0_mv"
echo "trip_p1_mv = $&trip_p1_mv"
echo "trip_p2_mv = $&trip_p2_mv"
echo "trip_p3_mv = $&trip_p3_mv"
echo "history_mv = $&history_mv"

* 5 mV past each trip point of the same direction
let up = ideal + tripup + 0.005
let down = ideal + tripdown - 0.005
let j = 0
while j < 7
  let k = j + 1
  let level = up[j]
  alterparam d$&k = $&level
  let k = 15 - j
  let level = down[j]
  alterparam d$&k = $&level
  let j = j + 1
end
reset
tran 50p 259n 0 0.5n

* A measure that fails leaves 1 s in place, which fails the limit.
let worst = 0
let j = 0
while j < 7
  let tclock = 8.8125n + (j + 1)*15.625n - 1n
  let delay = 1
  meas tran delay trig v(clk) val=$&half td=$&tclock rise=1 targ v(xq.decision$&j) val=$&half td=$&tclock rise=1
  if ( delay > 7.8125n ) | ( delay < 0 )
    let delay = 1
  end
  if delay > worst
    let worst = delay
  end
  let tclock = 8.8125n + (15 - j)*15.625n - 1n
  let delay = 1
  meas tran delay trig v(clk) val=$&half td=$&tclock rise=1 targ v(xq.decision$&j) val=$&half td=$&tclock fall=1
  if ( delay > 7.8125n ) | ( delay < 0 )
    let delay = 1
  end
  if delay > worst
    let worst = delay
  end
  let j = j + 1
end
let resolve_ns = 1e9*worst
echo "resolve_ns = $&resolve_ns"

let ia = 1
let id = 1
meas tran ia avg i(vavdd) from=24.4375n to=243.1875n
meas tran id avg i(vdvdd) from=24.4375n to=243.1875n
if ( ia > 0.5 ) | ( id > 0.5 )
  echo "error: supply current not measured"
  quit 1
end
let idd_ua = -1e6*(ia + id)
echo "idd_ua = $&idd_ua"
.endc
.end
