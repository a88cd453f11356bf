luzdeltasigma noise: loop filter and both DACs at a fixed code, input-referred from 1 kHz to 1 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The loop is open here, so each integrator is held at DC by a noiseless bench resistor across its
* feedback branch. Bench current sources null the DC current that the DACs' half-unit imbalance and
* the offsets leave in those resistors, found while the first resistor is raised in steps to 1 MOhm.
* The second stays at 100 kOhm, because with more the first stage's residual offset rails it.
* Noise injected at either virtual ground sees the same transfer as the input, so these resistors
* change only the referred noise of the OTAs and of the second stage, and only upwards: below
* 34 kHz the first stage's gain is held at 100, so stage-2 noise counts more there than in the loop.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 0.25
rvref vref_src vref 100
iibias avdd ibias 10u

* input: one source between inp and inn around vcm, so inoise is input-referred
einn inn 0 vcm 0 1
vin inp inn dc 0 ac 1

* DAC code 4 of 7 units on outp
vth_on thon 0 {dvdd}
vth_off thoff 0 0
vcode8 c3 0 {dvdd}
vzero zero 0 0

xref vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd 0 reference
xint1 inp inn vg1p vg1n x1p x1n x1p x1n c3 zero zero zero zero zero vcm iota1 avdd 0 integrator1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n c3 zero zero zero zero vcm iota2 avdd 0 integrator2
xdac1 vg1p vg1n thoff thoff thoff thon thon thon thon thon idac1 avdd 0 dvdd 0 dac iu=7.14u
xdac2 vg2p vg2n thoff thoff thoff thon thon thon thon thon idac2 avdd 0 dvdd 0 dac iu=2.48u

* quantizer and ladder bias inputs, and the quantizer's load on x2
viq iq 0 0.4
vilad ilad 0 0.4
cq_p x2p 0 0.15p
cq_n x2n 0 0.15p

* DC paths and their nulling currents
rdc1p vg1p x1n 100k noisy=0
rdc1n vg1n x1p 100k noisy=0
rdc2p vg2p x2n 100k noisy=0
rdc2n vg2n x2p 100k noisy=0
inull1p 0 vg1p dc 0
inull1n 0 vg1n dc 0
inull2p 0 vg2p dc 0
inull2n 0 vg2n dc 0

.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
* Newton, gmin and source stepping all fail on this open, high-gain loop and cost minutes before the
* transient operating point that then succeeds, so the operating point goes straight to it. Its result
* is checked below against the balance point and vcm.
optran 0 0 0 100n 10u 0
let r2dc = 1e5
foreach r1dc 1e5 1e6
  alter rdc1p resistance = $r1dc
  alter rdc1n resistance = $r1dc
  repeat 3
    op
    let n1p = (v(vg1p) - v(x1n))/$r1dc
    let n1n = (v(vg1n) - v(x1p))/$r1dc
    let n2p = (v(vg2p) - v(x2n))/r2dc
    let n2n = (v(vg2n) - v(x2p))/r2dc
    let a1p = @inull1p[dc] - n1p
    let a1n = @inull1n[dc] - n1n
    let a2p = @inull2p[dc] - n2p
    let a2n = @inull2n[dc] - n2n
    alter inull1p dc = $&a1p
    alter inull1n dc = $&a1n
    alter inull2p dc = $&a2p
    alter inull2n dc = $&a2n
    destroy all
  end
end
* the first stage's last step moves x1, so the second stage is nulled once more on its own
repeat 2
  op
  let n2p = (v(vg2p) - v(x2n))/r2dc
  let n2n = (v(vg2n) - v(x2p))/r2dc
  let a2p = @inull2p[dc] - n2p
  let a2n = @inull2n[dc] - n2n
  alter inull2p dc = $&a2p
  alter inull2n dc = $&a2n
  destroy all
end
op
let x1_diff_mv = 1e3*(v(x1p) - v(x1n))
let x2_diff_mv = 1e3*(v(x2p) - v(x2n))
let x1_cm_v = 0.5*(v(x1p) + v(x1n))
let x2_cm_v = 0.5*(v(x2p) + v(x2n))
print x1_diff_mv x2_diff_mv x1_cm_v x2_cm_v
if abs(x1_diff_mv) > 150 or abs(x2_diff_mv) > 150
  echo noise bench: the loop filter did not settle near its balance point
  quit 1
end
let x1_cm_error_mv = 1e3*(x1_cm_v - v(vcm))
let x2_cm_error_mv = 1e3*(x2_cm_v - v(vcm))
let vg1_cm_error_mv = 1e3*(0.5*(v(vg1p) + v(vg1n)) - v(vcm))
let vg2_cm_error_mv = 1e3*(0.5*(v(vg2p) + v(vg2n)) - v(vcm))
print x1_cm_error_mv x2_cm_error_mv vg1_cm_error_mv vg2_cm_error_mv
if abs(x1_cm_error_mv) > 30 or abs(x2_cm_error_mv) > 30 or abs(vg1_cm_error_mv) > 60 or abs(vg2_cm_error_mv) > 60
  echo noise bench: a common mode lies away from vcm
  quit 1
end
noise v(x2p,x2n) vin dec 20 1k 1meg
setplot noise2
let vn_uvrms = 1e6*inoise_total
print vn_uvrms
.endc
.end
