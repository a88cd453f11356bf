* dac: 3-bit unary cascoded current-steering DAC with common-mode sources

* Headroom at avdd = 1.08 V, outputs at vcm = 0.54 V (ss, -20 C)
*   NMOS unit, 0.54 V down to avss:
*     enable switch 0.002 + degeneration 0.26 + source 0.07 + cascode 0.14
*     + steering switch 0.06 (gate at dvdd), 0.54 in all
*     The source is at the edge of weak-inversion saturation there. The bias
*     diode sees the same drops, so the ratio holds.
*   PMOS common-mode source, avdd down to 0.54 V:
*     enable switch 0.005 + degeneration 0.34 + source 0.19, 0.54 in all
* Noise follows the degeneration drops. Against the R1 pair it is
* 0.25/0.26 + 0.25/0.34 = 1.7 in power, so DAC1 sits near 26 uVrms.
* Every resistor and device scales with iu by width, so both DACs keep the
* same drops and current densities and the same bias, vbn and vbp levels.

.subckt dac outp outn therm6 therm5 therm4 therm3 therm2 therm1 therm0 en bias
+ avdd avss dvdd dvss iu=7.14u

* enable inverter
XMenp enb en dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenn enb en dvss dvss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* unit cells
Xu0 outp outn therm0 vbn bias en avss dvdd dvss dac_unit iu={iu}
Xu1 outp outn therm1 vbn bias en avss dvdd dvss dac_unit iu={iu}
Xu2 outp outn therm2 vbn bias en avss dvdd dvss dac_unit iu={iu}
Xu3 outp outn therm3 vbn bias en avss dvdd dvss dac_unit iu={iu}
Xu4 outp outn therm4 vbn bias en avss dvdd dvss dac_unit iu={iu}
Xu5 outp outn therm5 vbn bias en avss dvdd dvss dac_unit iu={iu}
Xu6 outp outn therm6 vbn bias en avss dvdd dvss dac_unit iu={iu}

* bias diode, 10 uA from the reference
* The input drives the cascode gates. Rsh drops 0.15 V to the source gates
* (vbn), which leaves every source 0.07 V to 0.08 V of drain-source voltage.
* The input sits near 0.73 V at ss, -20 C, and the 10 uA to iu ratio is set by
* resistor widths alone.
XRsh bias vbn avss rppd w=2u l=115u b=0 m=1
XMdc vbn bias dd avss sg13_lv_nmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMds dd vbn ds avss sg13_lv_nmos w=67.2u l=6u ng=7 as=22.8p ad=22.8p ps=135u pd=135u
XRd ds dsw avss rppd w=3.5u l=350u b=0 m=1
XMdsw dsw dvdd avss avss sg13_lv_nmos w=5.6u l=0.13u ng=1 as=1.9p ad=1.9p ps=11.9u pd=11.9u

* PMOS bias, one unit of current
* The PMOS gate line sits near 0.15 V at ss, -20 C, below what a degenerated
* NMOS sink needs. A follower (XMf) lifts the sink's drain (pz) above vbp;
* Cz makes pz the dominant pole of that loop.
XMpsw psw dvdd avss avss sg13_lv_nmos w={4u*iu/7.14u} l=0.13u ng=1 as={0.34u*4u*iu/7.14u} ad={0.34u*4u*iu/7.14u} ps={2*(4u*iu/7.14u+0.34u)} pd={2*(4u*iu/7.14u+0.34u)}
XRps pss psw avss rppd w={2.5u*iu/7.14u} l=350u b=0 m=1
XMpc pz bias pmid avss sg13_lv_nmos w={10u*iu/7.14u} l=0.5u ng=5 as={0.34u*10u*iu/7.14u} ad={0.34u*10u*iu/7.14u} ps={2*(10u*iu/7.14u+0.34u)} pd={2*(10u*iu/7.14u+0.34u)}
XMps pmid vbn pss avss sg13_lv_nmos w={48u*iu/7.14u} l=6u ng=5 as={0.34u*48u*iu/7.14u} ad={0.34u*48u*iu/7.14u} ps={2*(48u*iu/7.14u+0.34u)} pd={2*(48u*iu/7.14u+0.34u)}
XMpdsw pdt avss avdd avdd sg13_lv_pmos w={2.29u*iu/7.14u} l=0.13u ng=1 as={0.34u*2.29u*iu/7.14u} ad={0.34u*2.29u*iu/7.14u} ps={2*(2.29u*iu/7.14u+0.34u)} pd={2*(2.29u*iu/7.14u+0.34u)}
XRpd pdt pds avss rppd w={1.5u*iu/7.14u} l=275u b=0 m=1
XMpd pz vbp pds pds sg13_lv_pmos w={13.7u*iu/7.14u} l=2u ng=1 as={0.34u*13.7u*iu/7.14u} ad={0.34u*13.7u*iu/7.14u} ps={2*(13.7u*iu/7.14u+0.34u)} pd={2*(13.7u*iu/7.14u+0.34u)}
XMf avdd pz vbp avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRf vbp avss avss rppd w=0.5u l=231u b=0 m=1
XCz pz avss cap_cmim w=44.7u l=44.7u

* common-mode sources, 3.5 iu each, off when en is low
XMcmswp cmtp enb avdd avdd sg13_lv_pmos w={8u*iu/7.14u} l=0.13u ng=1 as={0.34u*8u*iu/7.14u} ad={0.34u*8u*iu/7.14u} ps={2*(8u*iu/7.14u+0.34u)} pd={2*(8u*iu/7.14u+0.34u)}
XRcmp cmtp cmsp avss rppd w={5.25u*iu/7.14u} l=275u b=0 m=1
XMcmp outp vbp cmsp cmsp sg13_lv_pmos w={48u*iu/7.14u} l=2u ng=4 as={0.17u*48u*iu/7.14u} ad={0.17u*48u*iu/7.14u} ps={48u*iu/7.14u+0.68u} pd={48u*iu/7.14u+0.68u}
XMcmswn cmtn enb avdd avdd sg13_lv_pmos w={8u*iu/7.14u} l=0.13u ng=1 as={0.34u*8u*iu/7.14u} ad={0.34u*8u*iu/7.14u} ps={2*(8u*iu/7.14u+0.34u)} pd={2*(8u*iu/7.14u+0.34u)}
XRcmn cmtn cmsn avss rppd w={5.25u*iu/7.14u} l=275u b=0 m=1
XMcmn outn vbp cmsn cmsn sg13_lv_pmos w={48u*iu/7.14u} l=2u ng=4 as={0.17u*48u*iu/7.14u} ad={0.17u*48u*iu/7.14u} ps={48u*iu/7.14u+0.68u} pd={48u*iu/7.14u+0.68u}
.ends dac

* One unit: enable switch, rppd, source, cascode, steering pair, drivers.
* Gate area of the source is 288 um2 (DAC1) for a Vth share of about 0.07 %.
* Its fingers are as wide as those of the bias diode's source (9.6 um), and
* the cascode's as those of the diode's cascode (2 um), because the
* model's Vth moves with finger width. DAC2's narrower fingers cost a few %
* of its full scale.
.subckt dac_unit outp outn therm vbn vcas en avss dvdd dvss iu=7.14u
.param wr={2.5u*iu/7.14u} ws={48u*iu/7.14u} wc={10u*iu/7.14u} we={4u*iu/7.14u}
.param wsw={max(0.5u, 4u*iu/7.14u)}

* current source
XMen bot en avss avss sg13_lv_nmos w={we} l=0.13u ng=1 as={0.34u*we} ad={0.34u*we} ps={2*(we+0.34u)} pd={2*(we+0.34u)}
XR src bot avss rppd w={wr} l=350u b=0 m=1
XMs mid vbn src avss sg13_lv_nmos w={ws} l=6u ng=5 as={0.34u*ws} ad={0.34u*ws} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMc com vcas mid avss sg13_lv_nmos w={wc} l=0.5u ng=5 as={0.34u*wc} ad={0.34u*wc} ps={2*(wc+0.34u)} pd={2*(wc+0.34u)}

* steering pair
XMswp outp gp com avss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={0.34u*wsw} ad={0.34u*wsw} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
XMswn outn gn com avss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={0.34u*wsw} ad={0.34u*wsw} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}

* drivers
* An inverter on one side and an always-on transmission gate on the other
* give both gates the same delay. The last stages pull up hard and down
* weakly, so the pair crosses high and is never both off.
XMap a therm dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMan a therm dvss dvss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtn c dvdd therm dvss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtp c dvss therm dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgpp gp a dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgpn gp a dvss dvss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMgnp gn c dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgnn gn c dvss dvss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dac_unit
