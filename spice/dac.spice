* dac: 3-bit unary current-steering DAC with common-mode sources

* Headroom at avdd = 1.08 V with the outputs at 0.54 V
*   unit: steering switch 0.03 to 0.06, source 0.20 to 0.22 (vdss 0.13 to 0.18),
*   degeneration 0.28 to 0.29
*   CM source: degeneration 0.27 to 0.28, source 0.26 (vdss 0.12 to 0.16)
* The bias input sits at 0.53 V to 0.65 V.
* There is no cascode. The steering switch works in triode and the source
* takes the freed headroom, so it stays saturated at every corner.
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

* unit cells
Xu0 outp outn therm0 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu1 outp outn therm1 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu2 outp outn therm2 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu3 outp outn therm3 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu4 outp outn therm4 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu5 outp outn therm5 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu6 outp outn therm6 bias enb drv dump avss dvdd dvss dac_unit iu={iu} nu={nu}

* enable buffers
* drv supplies the units' gn inverters and their well. It is wide because
* all seven gn nodes can rise in the same edge.
XMebp enb en dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMebn enb en dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrp drv enb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMdrn drv enb dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias diode, 10 uA from the reference
* Its fingers are those of the unit sources. The finger ratio is rounded, and
* the resistor widths set the exact ratio. They allow for the rppd width
* offset (12 nm) so that DAC2's narrow resistors keep the ratio.
XRd dr avss avss rppd w=4.54u l=454u b=0 m=1
XMd bias bias dr avss sg13_lv_nmos w={nd*4.8u} l=16u ng={nd} as={0.17u*nd*4.8u} ad={0.17u*nd*4.8u} ps={nd*4.8u+1.36u} pd={nd*4.8u+1.36u}

* PMOS bias, one unit of current
* vbp sits near 0.3 V at ss, too low for a degenerated sink. The follower XMf
* holds the sink's drain (pz) about 0.25 V above vbp, little enough for XMpd
* to stay saturated. Cz makes pz the dominant pole of that loop.
XRr rs avss avss rppd w={(4.54u+12n)*iu/10u-12n} l=454u b=0 m=1
XMr pz bias rs avss sg13_lv_nmos w={nu*4.8u} l=16u ng={nu} as={0.17u*nu*4.8u} ad={0.17u*nu*4.8u} ps={nu*4.8u+1.36u} pd={nu*4.8u+1.36u}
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
* mismatch. It draws current in trim mode only.
XRdt avdd dump avss rppd w=1u l={115u*7.14u/iu} b=0 m=1
XRdb dump dbot avss rppd w=1u l={115u*7.14u/iu} b=0 m=1
XMdg dbot enb avss avss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dac

* One unit: degenerated source, steering pair, dump switch and driver.
* For DAC1 the source has 768 um2 of gate and its rppd 1470 um2, for a
* unit mismatch near 0.05 %.
.subckt dac_unit outp outn therm vbn enb drv dump avss dvdd dvss iu=7.14u nu=10
.param ws={nu*4.8u}
.param wsw={max(0.5u, 4u*iu/7.14u)}

* source
XR src avss avss rppd w={(4.54u+12n)*iu/10u-12n} l=454u b=0 m=1
XMs com vbn src avss sg13_lv_nmos w={ws} l=16u ng={nu} as={0.17u*ws} ad={0.17u*ws} ps={ws+1.36u} pd={ws+1.36u}

* steering pair, wide for a small drop in triode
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
