* First integrator with OTA1 and trim array

.subckt integrator1_ota inp inn outp outn senp senn vcm ibias avdd avss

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
* large for 1 mV offset at 3 sigma and flicker noise, gm/ID near 20
XM1 foldn inp tail avss sg13_lv_nmos w=240u l=1.2u ng=24 as=81.6p ad=81.6p ps=480.68u pd=480.68u
XM2 foldp inn tail avss sg13_lv_nmos w=240u l=1.2u ng=24 as=81.6p ad=81.6p ps=480.68u pd=480.68u
* tail, 260 uA
XM0 tail ibias avss avss sg13_lv_nmos w=204u l=1u ng=51 as=69.36p ad=69.36p ps=408.68u pd=408.68u

* fold sources, fixed, fast and slow common-mode parts
* long for flicker noise, about 85 uA
XM3 foldn vbp avdd avdd sg13_lv_pmos w=50u l=1u ng=10 as=17p ad=17p ps=100.68u pd=100.68u
XM4 foldp vbp avdd avdd sg13_lv_pmos w=50u l=1u ng=10 as=17p ad=17p ps=100.68u pd=100.68u
* short so that cmctl stays a fast node, 4 times the error amplifier diode
XM3c foldn cmctl avdd avdd sg13_lv_pmos w=32u l=0.3u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XM4c foldp cmctl avdd avdd sg13_lv_pmos w=32u l=0.3u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* range for the mirror errors across corners
XM3s foldn cmslow avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4s foldp cmslow avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascodes and fold sinks
* gm/ID near 15 at 50 uA, pushes the fold pole past 300 MHz
XM5 o1n vbpc foldn avdd sg13_lv_pmos w=48u l=0.5u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XM6 o1p vbpc foldp avdd sg13_lv_pmos w=48u l=0.5u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
* gm/ID near 15
XM9 o1n vbnc sinkn avss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM10 o1p vbnc sinkp avss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 50 uA, mirror of the reference diode
XM7 sinkn ibias avss avss sg13_lv_nmos w=40u l=1u ng=10 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM8 sinkp ibias avss avss sg13_lv_nmos w=40u l=1u ng=10 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* class-A output stage
* gm/ID near 12 for 0.15 V from the rail
XM11 outp o1n avdd avdd sg13_lv_pmos w=110u l=0.5u ng=10 as=37.4p ad=37.4p ps=220.68u pd=220.68u
XM12 outn o1p avdd avdd sg13_lv_pmos w=110u l=0.5u ng=10 as=37.4p ad=37.4p ps=220.68u pd=220.68u
* mirror of the reference diode
XM13 outp ibias avss avss sg13_lv_nmos w=132u l=1u ng=33 as=44.88p ad=44.88p ps=264.68u pd=264.68u
XM14 outn ibias avss avss sg13_lv_nmos w=132u l=1u ng=33 as=44.88p ad=44.88p ps=264.68u pd=264.68u

* Miller compensation
* about twice 1/gm of the output stage, for a left-half-plane zero near 110 MHz
XRc1 outp zp avss rppd w=2u l=7u b=0 m=1
XRc2 outn zn avss rppd w=2u l=7u b=0 m=1
XCc1 o1n zp cap_cmim w=44.668u l=44.668u
XCc2 o1p zn cap_cmim w=44.668u l=44.668u

* common-mode sense
* about 100 kOhm, light next to the output load
XRs1 senp cmsense avss rppd w=0.5u l=192.038u b=0 m=1
XRs2 senn cmsense avss rppd w=0.5u l=192.038u b=0 m=1
XCs1 senp cmsense cap_cmim w=14.089u l=14.089u
XCs2 senn cmsense cap_cmim w=14.089u l=14.089u

* fast common-mode error amplifier
* The fast path alone leaves the mirror errors as a common-mode offset, and
* its gain must stay well above the input-pair tail conductance, because the
* output common mode reaches the input pair through C1.
* 40 uA
XMc0 cmtail ibias avss avss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* large for a small common-mode offset
XMc1 cmctl cmsense cmtail avss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMc2 cmref vcm cmtail avss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* short diode keeps the cmctl pole far above the common-mode crossover
XMc3 cmctl cmctl avdd avdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc4 cmref cmref avdd avdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* slow common-mode integrator
* Integrates the remaining common-mode error on Cslow and trims the fold
* current through M3s and M4s. Its zero sits a decade below the
* crossover of the fast loop.
* 5 uA
XMs0 cmstail ibias avss avss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long for offset, this pair sets the DC common mode
XMs1 cmslow cmsense cmstail avss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMs2 cmsref vcm cmstail avss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mirror load for gain
XMs3 cmslow cmsref avdd avdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs4 cmsref cmsref avdd avdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 pF hung from cmctl, so the trim sources start as mirrors of the error
* amplifier diode and need not slew at power-up
XCslow cmslow cmctl cap_cmim w=36.5u l=36.5u

.ends integrator1_ota

.subckt integrator1 inp inn vgp vgn outp outn fbp fbn trim3 trim2 trim1 trim0 search rst vcm ibias avdd avss

* input resistors
* R1, 10 kOhm, wide for matching
XRinp inp vgp avss rppd w=2u l=77.078u b=0 m=1
XRinn inn vgn avss rppd w=2u l=77.078u b=0 m=1

* amplifier
Xamp vgp vgn outp outn outp outn vcm ibias avdd avss integrator1_ota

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
XMisearchn search_n search avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMisearchp search_n search avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMirstn rst_n rst avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMirstp rst_n rst avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* positive side capacitor array
* fixed part, 3.512 pF
XCfixp vgp fbn cap_cmim w=48.334u l=48.334u
* 138.6 fF
XCt0p swp0 fbn cap_cmim w=9.56u l=9.56u
* switch RC near 230 ps at slow_cold
XMt0pn swp0 trim0 vgp avss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMt0pp swp0 trim0_n vgp avdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 277.3 fF
XCt1p swp1 fbn cap_cmim w=13.542u l=13.542u
XMt1pn swp1 trim1 vgp avss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMt1pp swp1 trim1_n vgp avdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 554.5 fF
XCt2p swp2 fbn cap_cmim w=19.174u l=19.174u
XMt2pn swp2 trim2 vgp avss sg13_lv_nmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMt2pp swp2 trim2_n vgp avdd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* 1109.0 fF
XCt3p swp3 fbn cap_cmim w=27.138u l=27.138u
XMt3pn swp3 trim3 vgp avss sg13_lv_nmos w=48u l=0.5u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMt3pp swp3 trim3_n vgp avdd sg13_lv_pmos w=48u l=0.5u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u
* half step, 69.3 fF, out during the search
XChp swhp fbn cap_cmim w=6.745u l=6.745u
XMhpn swhp search_n vgp avss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMhpp swhp search vgp avdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* reset, RC with the full array near 9 ns
XMrpn vgp rst fbn avss sg13_lv_nmos w=16u l=0.5u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMrpp vgp rst_n fbn avdd sg13_lv_pmos w=16u l=0.5u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* negative side capacitor array
XCfixn vgn fbp cap_cmim w=48.334u l=48.334u
XCt0n swn0 fbp cap_cmim w=9.56u l=9.56u
XMt0nn swn0 trim0 vgn avss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMt0np swn0 trim0_n vgn avdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCt1n swn1 fbp cap_cmim w=13.542u l=13.542u
XMt1nn swn1 trim1 vgn avss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMt1np swn1 trim1_n vgn avdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCt2n swn2 fbp cap_cmim w=19.174u l=19.174u
XMt2nn swn2 trim2 vgn avss sg13_lv_nmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMt2np swn2 trim2_n vgn avdd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XCt3n swn3 fbp cap_cmim w=27.138u l=27.138u
XMt3nn swn3 trim3 vgn avss sg13_lv_nmos w=48u l=0.5u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMt3np swn3 trim3_n vgn avdd sg13_lv_pmos w=48u l=0.5u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XChn swhn fbp cap_cmim w=6.745u l=6.745u
XMhnn swhn search_n vgn avss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMhnp swhn search vgn avdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrnn vgn rst fbp avss sg13_lv_nmos w=16u l=0.5u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMrnp vgn rst_n fbp avdd sg13_lv_pmos w=16u l=0.5u ng=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u

.ends integrator1
