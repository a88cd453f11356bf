* dac: 3-bit unary cascoded current-steering DAC with common-mode sources

* Headroom at avdd = 1.08 V with the outputs at 0.54 V (slow_hot is the tightest)
*   unit: degeneration 0.17, source 28 mV above its vdss, cascode 28 mV
*   above its vdss, steering switch 0.03 (0.05 at slow_cold)
*   CM source: degeneration 0.27 to 0.28, source 0.26 (vdss 0.12 to 0.16)
* The bias input is the cascode gate line. It sits one Rsh drop above the unit
* gates and reaches 0.64 V at slow_cold, inside the reference's output range.
*
* Every source keeps running while en is low, and its current goes to a dump
* node near avdd/2 instead of the outputs. Enabling is then only a switch
* change, and the bias lines with their microsecond time constants never move.

.subckt dac outp outn therm6 therm5 therm4 therm3 therm2 therm1 therm0 en bias
+ avdd avss dvdd dvss iu=7.14u
* finger counts of a unit source and of the bias diode
.param nu={floor(iu/0.714u+0.5)}
.param nd={floor(nu*10u/iu+0.5)}
.param wfp={5u*iu/7.14u}
.param wcs={8u*iu/7.14u}
* DAC2's cascode is not scaled below 20 um. The wider device lifts its
* sources by about 10 mV, which they need at slow_hot.
.param wcu={max(20u, 40u*iu/7.14u)}

* unit cells
Xu0 outp outn therm0 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}
Xu1 outp outn therm1 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}
Xu2 outp outn therm2 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}
Xu3 outp outn therm3 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}
Xu4 outp outn therm4 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}
Xu5 outp outn therm5 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}
Xu6 outp outn therm6 vbn bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu} wc={wcu}

* enable buffers
* drv supplies the units' gn inverters and their well. It is wide because
* all seven gn nodes can rise in the same edge.
XMebp enb en dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMebn enb en dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrp drv enb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMdrn drv enb dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias input: cascode level, Rsh, cascoded diode
* The 10 uA from the reference drops about 0.19 V across Rsh. The length
* splits the spare headroom between the sources and the cascodes, which keep
* 28 mV and 18 mV at their worst corners (slow_hot and fast_hot_low). Rsh is
* rppd like the degeneration, so its drop follows vref as the currents do.
XRsh bias vbn avss rppd w=2u l=145u b=0 m=1
* diode cascode, the unit cascode scaled to 10 uA, so the diode sees the
* units' drain voltage and the copy stays exact
XMdc vbn bias md avss sg13_lv_nmos w={wcu*10u/iu} l=0.5u ng=2 as={0.34u*wcu*10u/iu} ad={0.17u*wcu*10u/iu} ps={wcu*10u/iu+2.72u} pd={wcu*5u/iu+1.36u}
* Its fingers are those of the unit sources. The finger ratio is rounded, and
* the resistor widths set the exact ratio. They allow for the rppd width
* offset (12 nm) so that DAC2's narrow resistors keep the ratio.
XRd dr avss avss rppd w=5.63u l=366u b=0 m=1
XMd md vbn dr avss sg13_lv_nmos w={nd*9.6u} l=8u ng={nd} as={0.17u*nd*9.6u} ad={0.17u*nd*9.6u} ps={nd*9.6u+1.36u} pd={nd*9.6u+1.36u}

* PMOS bias, one unit of current
* vbp sits near 0.3 V at ss, too low for a degenerated sink. The follower XMf
* holds the sink's drain (pz) about 0.25 V above vbp, little enough for XMpd
* to stay saturated. Cz makes pz the dominant pole of that loop.
XRr rs avss avss rppd w={(5.63u+12n)*iu/10u-12n} l=366u b=0 m=1
XMr rd vbn rs avss sg13_lv_nmos w={nu*9.6u} l=8u ng={nu} as={0.17u*nu*9.6u} ad={0.17u*nu*9.6u} ps={nu*9.6u+1.36u} pd={nu*9.6u+1.36u}
* cascode as in the units, so that the copy sees their drain voltage
XMrc pz bias rd avss sg13_lv_nmos w={wcu} l=0.5u ng=2 as={0.34u*wcu} ad={0.17u*wcu} ps={wcu+2.72u} pd={wcu/2+1.36u}
XRpd avdd pds avss rppd w={1.5u*iu/7.14u} l=202u b=0 m=1
XMpd pz vbp pds pds sg13_lv_pmos w={2*wfp} l=0.5u ng=2 as={0.34u*wfp} ad={0.34u*wfp} ps={2*wfp+1.36u} pd={2*wfp+1.36u}
XMf avdd pz vbp avss sg13_lv_nmos w=20u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u
XRf vbp avss avss rppd w=0.5u l=600u b=0 m=1
XCz pz avss cap_cmim w=44.7u l=44.7u

* common-mode sources, 3.5 iu each
* Short and at 0.36 uA/um, for a low vdss and a small drain
XRcmp avdd cmsp avss rppd w={5.25u*iu/7.14u} l=202u b=0 m=1
XMcmp cmdp vbp cmsp cmsp sg13_lv_pmos w={7*wfp} l=0.5u ng=7 as={0.2u*7*wfp} ad={0.2u*7*wfp} ps={7*wfp+2.72u} pd={7*wfp+2.72u}
XRcmn avdd cmsn avss rppd w={5.25u*iu/7.14u} l=202u b=0 m=1
XMcmn cmdn vbp cmsn cmsn sg13_lv_pmos w={7*wfp} l=0.5u ng=7 as={0.2u*7*wfp} ad={0.2u*7*wfp} ps={7*wfp+2.72u} pd={7*wfp+2.72u}

* CM switches
* The output switch is kept small so that outp sees little of the source's
* drain. At ss it runs nearly saturated, 0.05 V to 0.08 V above the output,
* which is what a wider one would give back to the source. Both switches sit
* in the source's well to avoid body effect at ss. The dump switch is a copy,
* so the drain stays where it was when en goes low.
XMcop outp enb cmdp cmdp sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}
XMcon outn enb cmdn cmdn sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}
XMcdp dump drv cmdp cmdp sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}
XMcdn dump drv cmdn cmdn sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}

* dump node at avdd/2
* The units sink what the CM sources push, so the divider only carries their
* mismatch. It draws current in trim mode only. DAC2 has DAC1's divider
* because the node falls from avdd when en goes low, and its tail reaches
* the outputs through the off switches, as 0.1 % of DAC2's smaller unit.
XRdt avdd dump avss rppd w=1u l=115u b=0 m=1
XRdb dump dbot avss rppd w=1u l=115u b=0 m=1
XMdg dbot enb avss avss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dac

* One unit: degenerated source, cascode, steering pair, dump switch and driver.
* For DAC1 the source has 768 um2 of gate and its rppd 1470 um2, for a
* unit mismatch near 0.05 %.
.subckt dac_unit outp outn therm vbn vcas enb drv dump avss dvdd dvss iu=7.14u nu=10 wc=40u
.param ws={nu*9.6u}
.param wsw={max(0.5u, 4u*iu/7.14u)}

* source
* Short fingers (9.6u by 8u) for a low vdss at the same gate area. The rppd
* drops only 0.17 V so that the cascode fits under the outputs at slow_hot.
XR src avss avss rppd w={(5.63u+12n)*iu/10u-12n} l=366u b=0 m=1
XMs mid vbn src avss sg13_lv_nmos w={ws} l=8u ng={nu} as={0.17u*ws} ad={0.17u*ws} ps={ws+1.36u} pd={ws+1.36u}

* cascode, wide for weak inversion and a vdss near 0.1 V
XMc com vcas mid avss sg13_lv_nmos w={wc} l=0.5u ng=2 as={0.34u*wc} ad={0.17u*wc} ps={wc+2.72u} pd={wc/2+1.36u}

* steering pair in triode, wide for a drop under 0.06 V at slow_cold
XMswp outp gp com avss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={0.34u*wsw} ad={0.34u*wsw} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XMswn outn gn com avss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={0.34u*wsw} ad={0.34u*wsw} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}

* dump switch, as strong as the steering switch
* Two fingers with com on the shared middle diffusion, for less drain at the
* outputs.
XMdump com enb dump avss sg13_lv_nmos w={wsw} l=0.13u ng=2 as={0.34u*wsw} ad={0.17u*wsw} ps={wsw+1.36u} pd={0.68u}

* driver
* gp follows therm through a PMOS pass, which passes a rising edge at once
* and a falling one late and only down to about 0.4 V, where the p switch is
* already off. gn rises before gp falls, so the pair is never both off.
* With en low the pass opens and both gates are pulled to dvss. gn needs its
* own pull-down because a floating gn decays slowly and its edge couples
* tens of nA into the output for some 50 ns.
XMpass gp enb therm dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgpoff gp enb dvss dvss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgnoff gn enb dvss dvss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinp gn therm drv drv sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMinn gn therm dvss dvss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_unit
