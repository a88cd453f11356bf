luzdeltasigma noise: loop filter and both DACs at a fixed code, input-referred from 1 kHz to 1 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The loop is open here, so each integrator is held at DC by a noiseless inductor across its
* feedback branch. Noise injected at either virtual ground sees the same transfer as the input, so
* the figure is the loop's own input-referred noise.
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

* DC paths
* Noiseless inductors short each integrator at DC and are open in the band (6 GOhm at 1 kHz
* beside 34 MOhm of C1), so the open loop has its own gain there.
ldc1p vg1p x1n 1e6
ldc1n vg1n x1p 1e6
ldc2p vg2p x2n 1e6
ldc2n vg2n x2p 1e6

.options rshunt=1e10 itl1=1000 gminsteps=0
.nodeset v(vcm)={vdd/2} v(vg1p)={vdd/2} v(vg1n)={vdd/2} v(x1p)={vdd/2} v(x1n)={vdd/2} v(vg2p)={vdd/2} v(vg2n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}
* OTA1's inner nodes, by corner supply and under both the schematic's and the extraction's names
.if (vdd < 1.1)
.nodeset v(xint1.xamp.cmslow)=0.55 v(xint1.xamp.cmsref)=0.53 v(xint1.xamp.o1n)=0.53 v(xint1.xamp.o1p)=0.53 v(xint1.xamp.cmbal)=0.53 v(xint1.xamp.cmref)=0.53
.nodeset v(xint1.xamp.foldn)=0.84 v(xint1.xamp.foldp)=0.84 v(xint1.xamp.tail)=0.24 v(xint1.xamp.cmstail)=0.18 v(xint1.xamp.cmtail)=0.17 v(xint1.xamp.cmn)=0.44
.nodeset v(xint1.xamp_cmslow)=0.55 v(xint1.xamp_cmsref)=0.53 v(xint1.xamp_o1n)=0.53 v(xint1.xamp_o1p)=0.53 v(xint1.xamp_cmbal)=0.53 v(xint1.xamp_cmref)=0.53
.nodeset v(xint1.xamp_foldn)=0.84 v(xint1.xamp_foldp)=0.84 v(xint1.xamp_tail)=0.24 v(xint1.xamp_cmstail)=0.18 v(xint1.xamp_cmtail)=0.17 v(xint1.xamp_cmn)=0.44
.elseif (vdd > 1.25)
.nodeset v(xint1.xamp.cmslow)=0.85 v(xint1.xamp.cmsref)=0.85 v(xint1.xamp.o1n)=0.85 v(xint1.xamp.o1p)=0.85 v(xint1.xamp.cmbal)=0.85 v(xint1.xamp.cmref)=0.85
.nodeset v(xint1.xamp.foldn)=1.06 v(xint1.xamp.foldp)=1.06 v(xint1.xamp.tail)=0.41 v(xint1.xamp.cmstail)=0.36 v(xint1.xamp.cmtail)=0.35 v(xint1.xamp.cmn)=0.37
.nodeset v(xint1.xamp_cmslow)=0.85 v(xint1.xamp_cmsref)=0.85 v(xint1.xamp_o1n)=0.85 v(xint1.xamp_o1p)=0.85 v(xint1.xamp_cmbal)=0.85 v(xint1.xamp_cmref)=0.85
.nodeset v(xint1.xamp_foldn)=1.06 v(xint1.xamp_foldp)=1.06 v(xint1.xamp_tail)=0.41 v(xint1.xamp_cmstail)=0.36 v(xint1.xamp_cmtail)=0.35 v(xint1.xamp_cmn)=0.37
.else
.nodeset v(xint1.xamp.cmslow)=0.7 v(xint1.xamp.cmsref)=0.7 v(xint1.xamp.o1n)=0.7 v(xint1.xamp.o1p)=0.7 v(xint1.xamp.cmbal)=0.7 v(xint1.xamp.cmref)=0.7
.nodeset v(xint1.xamp.foldn)=0.93 v(xint1.xamp.foldp)=0.93 v(xint1.xamp.tail)=0.35 v(xint1.xamp.cmstail)=0.29 v(xint1.xamp.cmtail)=0.28 v(xint1.xamp.cmn)=0.39
.nodeset v(xint1.xamp_cmslow)=0.7 v(xint1.xamp_cmsref)=0.7 v(xint1.xamp_o1n)=0.7 v(xint1.xamp_o1p)=0.7 v(xint1.xamp_cmbal)=0.7 v(xint1.xamp_cmref)=0.7
.nodeset v(xint1.xamp_foldn)=0.93 v(xint1.xamp_foldp)=0.93 v(xint1.xamp_tail)=0.35 v(xint1.xamp_cmstail)=0.29 v(xint1.xamp_cmtail)=0.28 v(xint1.xamp_cmn)=0.39
.endif
.control
set num_threads=1
* Newton alone reaches the operating point with the inductors and rshunt at 10 GOhm. Gmin stepping
* failed at every corner and source stepping at slow_cold, and the transient operating point cannot
* charge the inductors, so gmin stepping is skipped. The result is checked against balance and vcm.
op
let x1_diff_mv = 1e3*(v(x1p) - v(x1n))
let x2_diff_mv = 1e3*(v(x2p) - v(x2n))
let x1_cm_v = 0.5*(v(x1p) + v(x1n))
let x2_cm_v = 0.5*(v(x2p) + v(x2n))
print x1_diff_mv x2_diff_mv x1_cm_v x2_cm_v
if abs(x1_diff_mv) > 20 or abs(x2_diff_mv) > 20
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
