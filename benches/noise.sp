luzdeltasigma noise: loop filter and both DACs at a fixed code, input-referred from 1 kHz to 1 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The loop is open here, so both integrators are held at DC by bench inductors across their
* feedback branches. They resonate with C1 and C2 below 100 Hz and are noiseless.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 0.25
rvref vref_src vref 100
iibias avdd ibias 10u

* input: one source between inp and inn around vcm, so inoise is input-referred
einn inn 0 vcm 0 1
vin inp inn dc 71.43m ac 1

* DAC code 4 of 7 units on outp; the input of +delta/2 cancels its half-unit imbalance
vth_on thon 0 {dvdd}
vth_off thoff 0 0
vcode8 c3 0 {dvdd}
vzero zero 0 0

xref vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd 0 reference
xint1 inp inn vg1p vg1n x1p x1n x1p x1n c3 zero zero zero zero zero vcm iota1 avdd 0 integrator1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n c3 zero zero zero zero vcm iota2 avdd 0 integrator2
xdac1 vg1p vg1n thoff thoff thoff thon thon thon thon thon idac1 avdd 0 dvdd 0 dac iu=7.14u
xdac2 vg2p vg2n thoff thoff thoff thon thon thon thon thon idac2 avdd 0 dvdd 0 dac iu=2.48u

* bench loads in place of the quantizer and ladder bias inputs
viq iq 0 0.4
vilad ilad 0 0.4
cq_p x2p 0 0.15p
cq_n x2n 0 0.15p

* DC paths across C1 and across C2 with Rz
l1p vg1p x1n 1e9
l1n vg1n x1p 1e9
l2p vg2p x2n 1e10
l2n vg2n x2p 1e10

* start the operating point with the loop filter at mid-supply
.nodeset v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2} v(vg1p)={vdd/2} v(vg1n)={vdd/2} v(vg2p)={vdd/2} v(vg2n)={vdd/2}

.control
set num_threads=1
op
let x1_diff_mv = 1e3*(v(x1p) - v(x1n))
let x2_diff_mv = 1e3*(v(x2p) - v(x2n))
print x1_diff_mv x2_diff_mv v(x1p) v(x2p) v(vg1p) v(vcm) v(iota1) v(idac1) i(viq)
ac dec 2 1k 1meg
let gain_db = db(mag(v(x2p)-v(x2n)))
print gain_db db(mag(v(x1p)-v(x1n))) db(mag(v(inp)-v(inn))) db(mag(v(vg1p)-v(vg1n))) db(mag(v(x1p)))
setplot op1
noise v(x2p,x2n) vin dec 20 1k 1meg
setplot noise2
let vn_uvrms = 1e6*inoise_total
print vn_uvrms
.endc
.end
