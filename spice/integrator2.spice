* Second integrator with OTA2, Rz and trim array

.subckt integrator2_ota inp inn outp outn senp senn vcm ibias avdd avss

* bias
* reference diode, 10 uA at gm/ID near 17
XMb0 ibias ibias avss avss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 10 uA legs
XMb1 vbp ibias avss avss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMb2 vbpc ibias avss avss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same density as the fixed fold sources
XMb3 vbp vbp avdd avdd sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* dense diode, sets about 0.2 V across the fold sources
XMb4 vbpc vbpc avdd avdd sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMb5 vbnc vbp avdd avdd sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* dense diode, sets about 0.2 V across the fold sinks
XMb6 vbnc vbnc avss avss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair and tail
* small for the 0.2 pF virtual ground, gm/ID near 20
XM1 foldn inp tail avss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2 foldp inn tail avss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* tail, 60 uA
XM0 tail ibias avss avss sg13_lv_nmos w=48u l=1u ng=12 as=16.32p ad=16.32p ps=96.68u pd=96.68u

* fold sources, fixed and common-mode controlled parts
* long for flicker noise, 12 uA, below the fold sink current so that
* outputs held low with the input pair off still pull o1 down
XM3 foldn vbp avdd avdd sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XM4 foldp vbp avdd avdd sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* short so that cmctl stays a fast node
XM3c foldn cmctl avdd avdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4c foldp cmctl avdd avdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* about 29 uA, gate held on cmctl through Cslow
XM3s foldn cmslow avdd avdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4s foldp cmslow avdd avdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cascodes and fold sinks
* gm/ID near 15
XM5 o1n vbpc foldn avdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM6 o1p vbpc foldp avdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* gm/ID near 15
XM9 o1n vbnc sinkn avss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 o1p vbnc sinkp avss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mirror of the reference diode
XM7 sinkn ibias avss avss sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM8 sinkp ibias avss avss sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* class-A output stage
* short for a small gate load on o1, gm/ID near 11
XM11 outp o1n avdd avdd sg13_lv_pmos w=52u l=0.26u ng=8 as=17.68p ad=17.68p ps=104.68u pd=104.68u
XM12 outn o1p avdd avdd sg13_lv_pmos w=52u l=0.26u ng=8 as=17.68p ad=17.68p ps=104.68u pd=104.68u
* mirror of the reference diode
XM13 outp ibias avss avss sg13_lv_nmos w=140u l=1u ng=35 as=47.6p ad=47.6p ps=280.68u pd=280.68u
XM14 outn ibias avss avss sg13_lv_nmos w=140u l=1u ng=35 as=47.6p ad=47.6p ps=280.68u pd=280.68u

* Miller compensation
* Rc is near 9.1 kOhm, far above 1/gm of the output stage. The zero it
* places near crossover buys the phase margin at fast_cold and the
* common-mode margin with fast passives, where Rc Cc is 19 % low. At
* 10.4 kOhm the differential margin fell to 54.7 deg at slow_cold_high.
XRc1 outp zp avss rppd w=2u l=70u b=0 m=1
XRc2 outn zn avss rppd w=2u l=70u b=0 m=1
* 0.27 pF
XCc1 o1n zp cap_cmim w=13.416u l=13.416u
XCc2 o1p zn cap_cmim w=13.416u l=13.416u

* common-mode sense
* about 100 kOhm, light next to the output load
XRs1 senp cmsense avss rppd w=0.5u l=192.038u b=0 m=1
XRs2 senn cmsense avss rppd w=0.5u l=192.038u b=0 m=1
XCs1 senp cmsense cap_cmim w=11.494u l=11.494u
XCs2 senn cmsense cap_cmim w=11.494u l=11.494u

* fast common-mode error amplifier
* 17 uA
XMc0 cmtail ibias avss avss sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* small and strongly inverted, sets the common-mode loop gain
* The common-mode phase still rises up to about 50 MHz, past the slow
* integrator's doublet, so a narrower pair loses margin and this one is
* 1.5 um wide.
XMc1 cmctl cmsense cmtail avss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc2 cmref vcm cmtail avss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* short diode keeps the cmctl pole high
XMc3 cmctl cmctl avdd avdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMc4 cmref cmref avdd avdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* slow common-mode integrator
* Integrates the remaining error on Cslow and trims M3s and M4s, so the
* mirror errors leave no common-mode offset. Cslow hangs from cmctl, not
* from a rail, so M3s and M4s start as mirrors of the error amplifier
* diode and the integrator only has to trim a few tens of mV at power-up.
* 4 uA
XMs0 cmstail ibias avss avss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long, a low gm keeps the integrator zero well below crossover
* 1 um wide, because at 0.5 um the pair needed 0.50 V of gate drive at slow_hot, its tail
* source sat at 38 mV in triode, and the common mode stayed 6.2 mV off vcm
XMs1 cmslow cmsense cmstail avss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2 cmsref vcm cmstail avss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror load at the density of M3s, so that cmsref sits near cmslow
XMs3 cmslow cmsref avdd avdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4 cmsref cmsref avdd avdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 pF, for common-mode settling within 230 ns at slow_hot
XCslow cmslow cmctl cap_cmim w=18.26u l=18.26u

.ends integrator2_ota

.subckt integrator2 inp inn vgp vgn outp outn fbp fbn trim3 trim2 trim1 trim0 rst vcm ibias avdd avss

* input resistors
* R21, 13.02 kOhm at tt, with C2 at code 8 gives w21 = 2.4
* Its ramp at the code found runs 8 % slow (tone bench). Centring it at 12.0 kOhm halved the
* headroom at slow_cold and cost the SNDR at tt, so the loop keeps this value.
XRinp inp vgp avss rppd w=2u l=100.49u b=0 m=1
XRinn inn vgn avss rppd w=2u l=100.49u b=0 m=1

* amplifier
Xamp vgp vgn outp outn outp outn vcm ibias avdd avss integrator2_ota

* control complements
* minimum inverters
XMitrim3n trim3_n trim3 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMitrim3p trim3_n trim3 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMitrim2n trim2_n trim2 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMitrim2p trim2_n trim2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMitrim1n trim1_n trim1 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMitrim1p trim1_n trim1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMitrim0n trim0_n trim0 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMitrim0p trim0_n trim0 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMirstn rst_n rst avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMirstp rst_n rst avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* positive side capacitor array
* C2 is built from one 2.463 fF unit (C2 at code 8 over 203), so that
* C2(code) = 155 + 6 code units, 0.775 to 1.225 of 200 units.
* Rz, 20.19 kOhm at tt for tz = 0.646 at code 8
XRzp midp fbn avss rppd w=1u l=78.3u b=0 m=1
* fixed part, 155 units
XCfixp vgp midp cap_cmim w=1.2292u l=1.2292u m=155
* 6 units
XCt0p swp0 midp cap_cmim w=1.2292u l=1.2292u m=6
* switch RC near 0.2 ns at slow_cold (12.8 kOhm), widths follow the units
XMt0pn swp0 trim0 vgp avss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0pp swp0 trim0_n vgp avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* parks an unused capacitor at zero volts, so that no node of the array
* floats (a floating node stopped every DC operating point)
XMk0p swp0 trim0_n midp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 12 units
XCt1p swp1 midp cap_cmim w=1.2292u l=1.2292u m=12
XMt1pn swp1 trim1 vgp avss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1pp swp1 trim1_n vgp avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk1p swp1 trim1_n midp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 24 units
XCt2p swp2 midp cap_cmim w=1.2292u l=1.2292u m=24
XMt2pn swp2 trim2 vgp avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2pp swp2 trim2_n vgp avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMk2p swp2 trim2_n midp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 48 units
XCt3p swp3 midp cap_cmim w=1.2292u l=1.2292u m=48
XMt3pn swp3 trim3 vgp avss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt3pp swp3 trim3_n vgp avdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMk3p swp3 trim3_n midp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset of C2 through Rr
* Rz and Rr stay in the loop in reset, so OTA2 sees a feedback factor near
* 0.33. Shorting C2 and Rz made it a follower, which rang at 300 MHz.
XMrpn vgp rst resetp avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrpp vgp rst_n resetp avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Rr, 5.0 kOhm, about 5 ns with C2 and its switch, 6 deg of margin at fast_cold
XRrp resetp midp avss rppd w=1u l=19.19u b=0 m=1

* negative side capacitor array
XRzn midn fbp avss rppd w=1u l=78.3u b=0 m=1
XCfixn vgn midn cap_cmim w=1.2292u l=1.2292u m=155
XCt0n swn0 midn cap_cmim w=1.2292u l=1.2292u m=6
XMt0nn swn0 trim0 vgn avss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0np swn0 trim0_n vgn avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk0n swn0 trim0_n midn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCt1n swn1 midn cap_cmim w=1.2292u l=1.2292u m=12
XMt1nn swn1 trim1 vgn avss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1np swn1 trim1_n vgn avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk1n swn1 trim1_n midn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCt2n swn2 midn cap_cmim w=1.2292u l=1.2292u m=24
XMt2nn swn2 trim2 vgn avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2np swn2 trim2_n vgn avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMk2n swn2 trim2_n midn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCt3n swn3 midn cap_cmim w=1.2292u l=1.2292u m=48
XMt3nn swn3 trim3 vgn avss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt3np swn3 trim3_n vgn avdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMk3n swn3 trim3_n midn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrnn vgn rst resetn avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrnp vgn rst_n resetn avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRrn resetn midn avss rppd w=1u l=19.19u b=0 m=1

.ends integrator2
