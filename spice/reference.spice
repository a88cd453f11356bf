* reference: vref-to-current loop, bias mirrors and vcm divider

* Output headroom at avdd = 1.08 V
*   degeneration 0.06 + source 0.13 + cascode 0.12, so every output holds
*   its current up to about 0.75 V (the DAC bias inputs sit at 0.67 V to
*   0.77 V, the other loads at 0.25 V to 0.6 V)
* Loop: the amplifier drives XMn2, whose current sets the PMOS diode (vpb)
* that also feeds Rref. Cc at the amplifier output is the dominant pole.

.subckt reference vref ibias iota1 iota2 iq ilad idac1 idac2 vcm avdd avss

* ibias diode and NMOS sinks
* Long devices and 0.15 V of degeneration hold the sinks to the diode's
* current although their drains sit 0.2 V to 0.4 V higher.
XRbi bis avss avss rppd w=2u l=115u b=0 m=1
XMbi ibias ibias bis avss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRn1 n1s avss avss rppd w=2u l=115u b=0 m=1
XMn1 vpa ibias n1s avss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRn2 n2s avss avss rppd w=0.5u l=115u b=0 m=1
XMn2 vcasp ibias n2s avss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS cascode bias
* Rb puts the cascode sources 0.22 V below avdd, 0.13 V of source drain
* voltage after the degeneration and the cascodes' body effect.
XMcb cbd cbd avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRb cbd vcasp avss rppd w=0.5u l=169u b=0 m=1

* ibias family: diode, iota1, iota2, iq, amplifier tail
XRpa0 avdd pa0s avss rppd w=2u l=46u b=0 m=1
XMpa0 pa0d vpa pa0s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMca0 vpa vcasp pa0d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpa1 avdd pa1s avss rppd w=2u l=46u b=0 m=1
XMpa1 pa1d vpa pa1s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMca1 iota1 vcasp pa1d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpa2 avdd pa2s avss rppd w=2u l=46u b=0 m=1
XMpa2 pa2d vpa pa2s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMca2 iota2 vcasp pa2d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpa3 avdd pa3s avss rppd w=2u l=46u b=0 m=1
XMpa3 pa3d vpa pa3s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMca3 iq vcasp pa3d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRtail avdd tails avss rppd w=0.8u l=46u b=0 m=1
XMtail tail vpa tails avdd sg13_lv_pmos w=6.4u l=1u ng=1 as=2.18p ad=2.18p ps=13.5u pd=13.5u

* amplifier, PMOS pair for the 0.25 V input
XM1 a1 vref tail tail sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XM2 vo s tail tail sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XM3 a1 a1 avss avss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 vo a1 avss avss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCc vo avss cap_cmim w=44.7u l=44.7u

* loop driver and vref family: diode, Rref leg, idac1, idac2, ilad
XRs2 n2gs avss avss rppd w=1u l=38.5u b=0 m=1
XMdrv vpb vo n2gs avss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpb0 avdd pb0s avss rppd w=2u l=46u b=0 m=1
XMpb0 pb0d vpb pb0s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMcb0 vpb vcasp pb0d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpb1 avdd pb1s avss rppd w=2u l=46u b=0 m=1
XMpb1 pb1d vpb pb1s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMcb1 s vcasp pb1d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
* Rref: seven of the ladder's unit resistors in series, so the ladder's I R stays 2/7 of vref over process
XRref1 s r1 avss rppd w=1u l=13.63u b=0 m=1
XRref2 r1 r2 avss rppd w=1u l=13.63u b=0 m=1
XRref3 r2 r3 avss rppd w=1u l=13.63u b=0 m=1
XRref4 r3 r4 avss rppd w=1u l=13.63u b=0 m=1
XRref5 r4 r5 avss rppd w=1u l=13.63u b=0 m=1
XRref6 r5 r6 avss rppd w=1u l=13.63u b=0 m=1
XRref7 r6 avss avss rppd w=1u l=13.63u b=0 m=1
XRpb2 avdd pb2s avss rppd w=2u l=46u b=0 m=1
XMpb2 pb2d vpb pb2s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMcb2 idac1 vcasp pb2d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpb3 avdd pb3s avss rppd w=2u l=46u b=0 m=1
XMpb3 pb3d vpb pb3s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMcb3 idac2 vcasp pb3d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XRpb4 avdd pb4s avss rppd w=2u l=46u b=0 m=1
XMpb4 pb4d vpb pb4s avdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMcb4 ilad vcasp pb4d avdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* vcm divider
* 25 kOhm each, so that the gates on vcm, which the OTAs' tails kick during
* power-up, pull it about half as far off as at 100 kOhm (27 mV at most)
XRv1 avdd vcm avss rppd w=0.5u l=48.08u b=0 m=1
XRv2 vcm avss avss rppd w=0.5u l=48.08u b=0 m=1
* 4 pF split to both rails, so vcm follows avdd/2 through the supply ramp
XCv1 vcm avss cap_cmim w=51.6u l=51.6u
XCv2 avdd vcm cap_cmim w=51.6u l=51.6u
.ends reference
