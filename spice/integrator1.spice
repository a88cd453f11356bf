* First integrator with OTA1 and trim array

.subckt integrator1_ota inp inn outp outn senp senn vcm ibias avdd avss

* bias
* reference diode, 10 uA at gm/ID near 17
XMb0 ibias ibias avss avss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 30 uA, so that vbp, on about 3.5 pF of fold source gates, falls within 50 ns of
* ibias arriving from the reference
XMb1 vbp ibias avss avss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* 10 uA
XMb2 vbpc ibias avss avss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same density as the fixed fold sources
XMb3 vbp vbp avdd avdd sg13_lv_pmos w=54u l=2u ng=6 as=12.96p ad=10.26p ps=74.88u pd=56.28u
XMb5 vbnc vbp avdd avdd sg13_lv_pmos w=18u l=2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
* 30 uA, so that vbn reaches its value within the supply ramp
* vbn drives about 8 pF of fold sink gates. At 10 uA it settled 300 ns after the ramp, and the
* fold sinks growing under both loops threw the outputs to the upper rail.
XMb7 vbn vbp avdd avdd sg13_lv_pmos w=54u l=2u ng=6 as=12.96p ad=10.26p ps=74.88u pd=56.28u
* dense diode, sets about 0.26 V across the fold sources
XMb4 vbpc vbpc avdd avdd sg13_lv_pmos w=0.8u l=0.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* dense diode, sets about 0.25 V across the fold sinks
XMb6 vbnc vbnc avss avss sg13_lv_nmos w=0.5u l=0.9u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same density as the fold sinks
XMb8 vbn vbn avss avss sg13_lv_nmos w=54u l=6u ng=6 as=12.96p ad=10.26p ps=74.88u pd=56.28u

* input pair and tail
* 800 um2 each, for 0.74 mV offset at 3 sigma and for flicker noise, gm/ID near 22
* Drawn interdigitated in one diffusion, so each source strip is shared with a neighbour finger.
XM1 foldn inp tail avss sg13_lv_nmos w=500u l=1.6u ng=50 as=95p ad=95p ps=519u pd=519u
XM2 foldp inn tail avss sg13_lv_nmos w=500u l=1.6u ng=50 as=95p ad=95p ps=519u pd=519u
* fixed part of the tail, 70 uA, the common-mode loop adds about 140 uA through M0c
XM0 tail ibias avss avss sg13_lv_nmos w=56u l=1u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u
* tail bypass to the fold, a fifth of the pair's W/L
* In reset the integrator is a follower, so a low output common mode also turns the input pair
* off. The bypass then carries the tail into the fold, and the fast loop keeps acting on the
* outputs instead of leaving them latched low. It sees no differential signal, and its mismatch
* is small next to the pair's. At a tenth, at slow_cold it left the tail sources in triode, and
* the outputs sat at avss for 150 ns of the power-up.
XMxn foldn vcm tail avss sg13_lv_nmos w=80u l=1.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMxp foldp vcm tail avss sg13_lv_nmos w=80u l=1.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* fold sources
* The fixed sources carry less than the sinks, so with the input pair off the first stage pulls
* its outputs low and the integrator cannot lock at a rail in reset. The slow common-mode loop
* supplies the rest through M3s and M4s. Both parts are long, because a source's offset at the
* input scales with its gm over its length.
* 48 uA
XM3 foldn vbp avdd avdd sg13_lv_pmos w=72u l=2u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
XM4 foldp vbp avdd avdd sg13_lv_pmos w=72u l=2u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
* about 125 uA, drawn as two halves with a tie between them, so two more outer source strips
XM3s foldn cmslow avdd avdd sg13_lv_pmos w=240u l=2u ng=24 as=51.6p ad=45.6p ps=290.32u pd=249.12u
XM4s foldp cmslow avdd avdd sg13_lv_pmos w=240u l=2u ng=24 as=51.6p ad=45.6p ps=290.32u pd=249.12u

* cascodes and fold sinks
* gm/ID near 15 at 60 uA
XM5 o1n vbpc foldn avdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XM6 o1p vbpc foldp avdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* gm/ID near 15
XM9 o1n vbnc sinkn avss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM10 o1p vbnc sinkp avss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 60 uA, long for offset
XM7 sinkn vbn avss avss sg13_lv_nmos w=90u l=6u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u
XM8 sinkp vbn avss avss sg13_lv_nmos w=90u l=6u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u

* class-A output stage
* gm/ID near 12 for 0.15 V from the rail
XM11 outp o1n avdd avdd sg13_lv_pmos w=110u l=0.5u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u
XM12 outn o1p avdd avdd sg13_lv_pmos w=110u l=0.5u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u
* mirror of the reference diode
XM13 outp ibias avss avss sg13_lv_nmos w=132u l=1u ng=33 as=25.68p ad=25.68p ps=148.84u pd=148.84u
XM14 outn ibias avss avss sg13_lv_nmos w=132u l=1u ng=33 as=25.68p ad=25.68p ps=148.84u pd=148.84u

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
* 0.6 pF, so the lag of the sense network lies well below the common-mode crossover
XCs1 senp cmsense cap_cmim w=20u l=20u
XCs2 senn cmsense cap_cmim w=20u l=20u

* fast common-mode error amplifier
* It acts on the tail, which both halves share, so its own mismatch gives no
* differential offset. A rising output common mode lowers the tail current.
* 40 uA
XMc0 cmtail ibias avss avss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMc1 cmbal cmsense cmtail avss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMc2 cmref vcm cmtail avss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* short diodes and mirrors keep their poles far above the common-mode crossover
XMc3 cmbal cmbal avdd avdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMc4 cmref cmref avdd avdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMc5 cmn cmref avdd avdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMc6 cmn cmn avss avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 7 times the error amplifier branch
XM0c tail cmn avss avss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u

* slow common-mode integrator
* Integrates the remaining common-mode error on Cslow and the M3s and M4s gates and sets the
* fold current through M3s and M4s. It crosses the fast loop a few MHz below that loop's own
* crossover.
* 5.9 uA, slow enough for 45 deg of common-mode margin at ff, 1.08 V and 85 C
XMs0 cmstail ibias avss avss sg13_lv_nmos w=4.7u l=1u ng=1 as=1.6p ad=1.6p ps=10.08u pd=10.08u
* long for offset, this pair sets the DC common mode
XMs1 cmslow cmsense cmstail avss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2 cmsref vcm cmstail avss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* mirror load for gain
XMs3 cmslow cmsref avdd avdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs4 cmsref cmsref avdd avdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 3.4 pF to avss
* Against the gate capacitance of M3s and M4s to avdd it brings cmslow up the supply ramp to close
* to its rest value, so the fold sources start on and the loop only has to trim it. With 4 pF
* cmslow ended 60 mV low at tt and start-up took up to 100 ns longer. With 2 pF it ended 75 mV
* high at slow_cold, and the slow loop overshot it from one rail to the other.
XCslow cmslow avss cap_cmim w=47.6u l=47.6u
* start-up clamps, off in operation (o1 sits within 30 mV of cmslow)
* With the outputs at the upper rail o1 falls to avss, and they pull cmslow down until the fold
* sources balance. They also remove the state in which the slow pair's tail rises with its input
* and cannot pull cmslow low enough. Small, because only Cslow and the M3s and M4s gates are moved.
XMsun avss o1n cmslow avdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsup avss o1p cmslow avdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends integrator1_ota

.subckt integrator1 inp inn vgp vgn outp outn fbp fbn trim3 trim2 trim1 trim0 search rst vcm ibias avdd avss

* input resistors
* R1, 10 kOhm in four segments a side, interleaved with the other side
XRinp1 inp rinp1 avss rppd w=2u l=19.065u b=0 m=1
XRinp2 rinp1 rinp2 avss rppd w=2u l=19.065u b=0 m=1
XRinp3 rinp2 rinp3 avss rppd w=2u l=19.065u b=0 m=1
XRinp4 rinp3 vgp avss rppd w=2u l=19.065u b=0 m=1
XRinn1 inn rinn1 avss rppd w=2u l=19.065u b=0 m=1
XRinn2 rinn1 rinn2 avss rppd w=2u l=19.065u b=0 m=1
XRinn3 rinn2 rinn3 avss rppd w=2u l=19.065u b=0 m=1
XRinn4 rinn3 vgn avss rppd w=2u l=19.065u b=0 m=1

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

* capacitor arrays
* C1 is built from one unit of C_nom/200 (23.08 fF). Per side, 152 units are fixed, 3 form
* the half step, which is out during the search, and the trim bits take 6, 12, 24 and 48, so
* C1 = C_nom (0.775 + 0.03 code) in conversion.

* positive side
XCfixp vgp fbn cap_cmim w=3.87u l=3.87u m=152
XChp swhp fbn cap_cmim w=3.87u l=3.87u m=3
XCt0p swp0 fbn cap_cmim w=3.87u l=3.87u m=6
XCt1p swp1 fbn cap_cmim w=3.87u l=3.87u m=12
XCt2p swp2 fbn cap_cmim w=3.87u l=3.87u m=24
XCt3p swp3 fbn cap_cmim w=3.87u l=3.87u m=48
* trim switches, RC near 230 ps at slow_cold
XMt0pn swp0 trim0 vgp avss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMt0pp swp0 trim0_n vgp avdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMt1pn swp1 trim1 vgp avss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMt1pp swp1 trim1_n vgp avdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMt2pn swp2 trim2 vgp avss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMt2pp swp2 trim2_n vgp avdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMt3pn swp3 trim3 vgp avss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMt3pp swp3 trim3_n vgp avdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMhpn swhp search_n vgp avss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMhpp swhp search vgp avdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* reset through 1.6 kOhm
* The resistor keeps OTA1 stable with the switch closed, because C1 then still sets the loop
* gain near the crossover. The reset time constant stays near 9 ns, so 4 cycles clear C1.
XRrp vgp rstp avss rppd w=2u l=12.3u b=0 m=1
XMrpn rstp rst fbn avss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMrpp rstp rst_n fbn avdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* negative side
XCfixn vgn fbp cap_cmim w=3.87u l=3.87u m=152
XChn swhn fbp cap_cmim w=3.87u l=3.87u m=3
XCt0n swn0 fbp cap_cmim w=3.87u l=3.87u m=6
XCt1n swn1 fbp cap_cmim w=3.87u l=3.87u m=12
XCt2n swn2 fbp cap_cmim w=3.87u l=3.87u m=24
XCt3n swn3 fbp cap_cmim w=3.87u l=3.87u m=48
XMt0nn swn0 trim0 vgn avss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMt0np swn0 trim0_n vgn avdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMt1nn swn1 trim1 vgn avss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMt1np swn1 trim1_n vgn avdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMt2nn swn2 trim2 vgn avss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMt2np swn2 trim2_n vgn avdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMt3nn swn3 trim3 vgn avss sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMt3np swn3 trim3_n vgn avdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMhnn swhn search_n vgn avss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMhnp swhn search vgn avdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRrn vgn rstn avss rppd w=2u l=12.3u b=0 m=1
XMrnn rstn rst fbp avss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMrnp rstn rst_n fbp avdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

.ends integrator1
