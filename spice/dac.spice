* dac: 3-bit unary cascoded current-steering DAC with common-mode sources

* Headroom at avdd = 1.08 V with the outputs at 0.54 V
*   unit: steering switch, cascode, source and degeneration
*   CM source: degeneration, source and output switch
* The bias input sits near 0.6 V.
*
* Every source keeps running while en is low. Each unit has a second
* cascode, the dump, and en moves the cascode level (vcas) from the cascode
* gates (cg) to the dump gates (dg). The CM sources push their current into
* the same dump node, so every drain stays where it was and the bias lines
* never move.

.subckt dac outp outn therm6 therm5 therm4 therm3 therm2 therm1 therm0 en bias
+ avdd avss dvdd dvss iu=7.14u
* finger counts of a unit source and of the bias diode
.param nu={floor(iu/0.714u+0.5)}
.param nd={floor(nu*10u/iu+0.5)}
.param wfp={5u*iu/7.14u}
.param wcs={8u*iu/7.14u}
.param wc={nu*1u}

* unit cells
Xu0 outp outn therm0 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu1 outp outn therm1 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu2 outp outn therm2 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu3 outp outn therm3 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu4 outp outn therm4 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu5 outp outn therm5 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}
Xu6 outp outn therm6 vbn cg dg dump avss dvdd dvss dac_unit iu={iu} nu={nu}

* bias diode, 10 uA from the reference
* Its fingers are those of the unit sources. The finger ratio is rounded, and
* the resistor widths set the exact ratio. They allow for the rppd width
* offset (12 nm) so that DAC2's narrow resistors keep the ratio. Rsh lifts the
* input about 0.25 V above the gates, a level for the cascode of the PMOS
* bias that depends on nothing but the input current.
XRsh bias vbn avss rppd w=1u l=100u b=0 m=1
XRd dr avss avss rppd w=6.36u l=396u b=0 m=1
XMd vbn vbn dr avss sg13_lv_nmos w={nd*28.8u} l=8u ng={3*nd} as={0.17u*nd*28.8u} ad={0.17u*nd*28.8u} ps={nd*28.8u+1.36u} pd={nd*28.8u+1.36u}

* PMOS bias, one unit of current
XRr rs avss avss rppd w={(6.36u+12n)*iu/10u-12n} l=396u b=0 m=1
XMr rd vbn rs avss sg13_lv_nmos w={nu*28.8u} l=8u ng={3*nu} as={0.17u*nu*28.8u} ad={0.17u*nu*28.8u} ps={nu*28.8u+1.36u} pd={nu*28.8u+1.36u}
* The cascode holds the copy's drain near the units' drains, so the CM
* sources match the units at every corner. Its gate must not hang on vcas,
* which is made from vbp, because the pair of loops then also rests with no
* current at all.
XMrc vbp bias rd avss sg13_lv_nmos w={3*wc} l=0.5u ng=2 as={0.51u*wc} ad={0.51u*wc} ps={3*wc+1.36u} pd={3*wc+1.36u}
XRpd avdd pds avss rppd w={1.5u*iu/7.14u} l=126u b=0 m=1
XMpd vbp vbp pds pds sg13_lv_pmos w={2*wfp} l=0.5u ng=2 as={0.34u*wfp} ad={0.34u*wfp} ps={2*wfp+1.36u} pd={2*wfp+1.36u}

* cascode level
* A copy of the PMOS bias drives a unit current through Rc and a diode that
* copies a unit cascode. The drop on Rc stands for the degeneration, the
* source's saturation margin and the cascode's body effect, and follows the
* unit current over process.
XRcg avdd cgs avss rppd w={1.5u*iu/7.14u} l=126u b=0 m=1
XMcg vcas vbp cgs cgs sg13_lv_pmos w={2*wfp} l=0.5u ng=2 as={0.34u*wfp} ad={0.34u*wfp} ps={2*wfp+1.36u} pd={2*wfp+1.36u}
XRc vcas cgd avss rppd w={(1u+12n)*iu/7.14u-12n} l=202u b=0 m=1
XMcd cgd cgd avss avss sg13_lv_nmos w={wc} l=0.5u ng=2 as={0.17u*wc} ad={0.17u*wc} ps={wc+1.36u} pd={wc+1.36u}
* vcas feeds the gate lines when en moves, and the cap keeps that step to a
* few tens of mV.
XCcas vcas avss cap_cmim w=81.6u l=81.6u

* gate lines of cascodes and dumps, on the vcas rail
* A line falls only once the other line is up, so the cascode and the dump
* share the current during the change. With both off for even a nanosecond
* the source's drain drops into triode, and the charge it takes from the bias
* line needs microseconds to come back.
XMebp enb en dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMebn enb en dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdgp dg en vcas vcas sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMdgn dg en dgstack avss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMdgc dgstack cg avss avss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMcgp cg enb vcas vcas sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMcgn cg enb cgstack avss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMcgc cgstack dg avss avss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* common-mode sources, 3.5 iu each
* Short and at 0.36 uA/um, for a low vdss and a small drain
XRcmp avdd cmsp avss rppd w={5.25u*iu/7.14u} l=126u b=0 m=1
XMcmp cmdp vbp cmsp cmsp sg13_lv_pmos w={7*wfp} l=0.5u ng=7 as={0.2u*7*wfp} ad={0.2u*7*wfp} ps={7*wfp+2.72u} pd={7*wfp+2.72u}
XRcmn avdd cmsn avss rppd w={5.25u*iu/7.14u} l=126u b=0 m=1
XMcmn cmdn vbp cmsn cmsn sg13_lv_pmos w={7*wfp} l=0.5u ng=7 as={0.2u*7*wfp} ad={0.2u*7*wfp} ps={7*wfp+2.72u} pd={7*wfp+2.72u}

* CM switches
* The output switch is kept small so that outp sees little of the source's
* drain. Both switches sit in the source's well to avoid body effect at ss.
* The dump switch holds the drain near 0.5 V while en is low.
XMcop outp enb cmdp cmdp sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}
XMcon outn enb cmdn cmdn sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}
XMcdp dump en cmdp cmdp sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}
XMcdn dump en cmdn cmdn sg13_lv_pmos w={wcs} l=0.13u ng=2 as={0.17u*wcs} ad={0.17u*wcs} ps={wcs+1.36u} pd={wcs+1.36u}

* dump node at avdd/2
* The units sink what the CM sources push, so the divider only carries their
* mismatch. It runs all the time because a dump node that floats up to avdd
* while en is high must come down when en falls, and that edge reaches the
* outputs through the switches for some 20 ns.
XRdt avdd dump avss rppd w=1u l={115u*7.14u/iu} b=0 m=1
XRdb dump avss avss rppd w=1u l={115u*7.14u/iu} b=0 m=1
.ends dac

* One unit: degenerated source, cascode and dump, steering pair, inverter.
* For DAC1 the source has 2300 um2 of gate and its rppd 1800 um2, for a
* unit mismatch near 0.05 %.
.subckt dac_unit outp outn therm vbn cg dg dump avss dvdd dvss iu=7.14u nu=10
.param ws={nu*28.8u}
.param wc={nu*1u}
.param wsw={max(0.5u, 6u*iu/7.14u)}

* source, wide for a low vdss under the cascode
XR src avss avss rppd w={(6.36u+12n)*iu/10u-12n} l=396u b=0 m=1
XMs drain vbn src avss sg13_lv_nmos w={ws} l=8u ng={3*nu} as={0.17u*ws} ad={0.17u*ws} ps={ws+1.36u} pd={ws+1.36u}

* cascode and dump, equal because both drains sit near avdd/2
XMc com cg drain avss sg13_lv_nmos w={wc} l=0.5u ng=2 as={0.17u*wc} ad={0.17u*wc} ps={wc+1.36u} pd={wc+1.36u}
XMdump dump dg drain avss sg13_lv_nmos w={wc} l=0.5u ng=2 as={0.17u*wc} ad={0.17u*wc} ps={wc+1.36u} pd={wc+1.36u}

* steering pair in triode, wide for a small drop
XMswp outp therm com avss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={0.34u*wsw} ad={0.34u*wsw} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XMswn outn thermb com avss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={0.34u*wsw} ad={0.34u*wsw} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}

* complement for the n switch
XMinp thermb therm dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinn thermb therm dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dac_unit
