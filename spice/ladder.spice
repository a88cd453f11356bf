* Threshold ladder: one current-biased rppd string on each quantizer input

.subckt ladder inp inn tp1 tp2 tp3 bp1 bp2 bp3 tn1 tn2 tn3 bn1 bn2 bn3 ilad avdd avss

* NMOS reference, resistor-biased cascode
XRBN1 ilad shiftn avss rppd w=1u l=28.92u b=0 m=1
XRBN2 shiftn gaten avss rppd w=1u l=28.92u b=0 m=1
XMNDC gaten ilad drainnd avss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMND drainnd gaten sourcend avss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 80 um2 and 10 kOhm degeneration hold the mirrors to about 0.4 % (1 sigma)
XRND sourcend avss avss rppd w=1u l=38.65u b=0 m=1

* string sinks and the PMOS reference feed
XMNPC bp3 ilad drainnp avss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNP drainnp gaten sourcenp avss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRNP sourcenp avss avss rppd w=1u l=38.92u b=0 m=1
XMNNC bn3 ilad drainnn avss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNN drainnn gaten sourcenn avss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRNN sourcenn avss avss rppd w=1u l=38.92u b=0 m=1
XMNFC casp ilad drainnf avss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNF drainnf gaten sourcenf avss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRNF sourcenf avss avss rppd w=1u l=38.92u b=0 m=1
* Cascodes are needed because a string end moves by up to 0.43 V between trip points and
* 1 % of current is 2 mV at the outer taps.
* The output degeneration is 0.7 % longer than the reference's, which lowers every string
* current by about 0.45 %. This cancels the systematic part of the outer thresholds (about
* 2 mV at 3 delta), from the cascodes' finite output resistance and from the clamp current
* that crosses the input switch and OTA2's output resistance.

* PMOS reference, resistor-biased cascode
XRBP1 gatep shiftp avss rppd w=1u l=28.92u b=0 m=1
XRBP2 shiftp casp avss rppd w=1u l=28.92u b=0 m=1
XMPDC gatep casp drainpd avdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPD drainpd gatep avdd avdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XCGP avdd gatep cap_cmim w=36.5u l=36.5u

* string sources
XMPPC tp3 casp drainpp avdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPP drainpp gatep avdd avdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMPNC tn3 casp drainpn avdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPN drainpn gatep avdd avdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* 160 um2 for 0.4 % (1 sigma) without degeneration, which the feed cascode has no room for
* at 1.08 V. A source needs about 0.25 V.

* mirror gate decoupling
XCGN gaten avss cap_cmim w=36.5u l=36.5u
* 2 pF on each mirror gate halves what is left of the kick from a string end that leaves its
* clamp. More capacitance only slows the recovery.

* end clamps
XMCLPB avdd holdn bp3 avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLNB avdd holdn bn3 avss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLPT avss holdp tp3 avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLNT avss holdp tn3 avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* A string end that runs out of headroom drives its cascode and mirror into triode, and the
* channel charge kicks the shared mirror gates, which recover in about 50 ns. The followers
* catch each end while its cascode is still saturated, so the mirrors never see it.
* Their gates have their own bias branch because the kick then lands on holdn and holdp.

* clamp bias
XMPHC holdn casp drainph avdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPH drainph gatep avdd avdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRHN holdn replican avss rppd w=0.5u l=88.46u b=0 m=1
XMHN replican replican sourcehn avss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRHNS sourcehn avss avss rppd w=0.5u l=38.65u b=0 m=1
XCHN holdn avss cap_cmim w=20u l=20u
XMNHC holdp ilad drainnh avss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNH drainnh gaten sourcenh avss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRNH sourcenh avss avss rppd w=0.5u l=38.65u b=0 m=1
XRHP replicap holdp avss rppd w=0.5u l=88.46u b=0 m=1
XMHP replicap replicap avdd avdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCHP avdd holdp cap_cmim w=20u l=20u
* Half-size replicas of the reference diodes at 5 uA, each with 46 kOhm (0.23 V) in series,
* put holdn 80 mV above the NMOS cascode gate and holdp 80 mV below the PMOS one, so the
* clamp level tracks the cascodes over process and temperature. A higher level leaks into the
* strings at the one-delta trip points at 85 C, a lower one lets the cascodes drop out.

* Each segment is two 3.571 kOhm units, 7.143 kOhm for I R = 71.43 mV. The reference resistor
* is seven of the same units (25 kOhm), so the thresholds follow vref over process.
* While an end is clamped its half of the string carries less current, and the difference
* (up to 6 uA at the outer trip points) flows in through the input switch. Only the taps on
* the other side of the middle are then near a trip point.

* p string
XRP6 tp3 tp3u avss rppd w=1u l=13.63u b=0 m=1
XRP5 tp3u tp2 avss rppd w=1u l=13.63u b=0 m=1
XRP4 tp2 tp2u avss rppd w=1u l=13.63u b=0 m=1
XRP3 tp2u tp1 avss rppd w=1u l=13.63u b=0 m=1
XRP2 tp1 tp1u avss rppd w=1u l=13.63u b=0 m=1
XRP1 tp1u inp avss rppd w=1u l=13.63u b=0 m=1
XRP7 inp bp1u avss rppd w=1u l=13.63u b=0 m=1
XRP8 bp1u bp1 avss rppd w=1u l=13.63u b=0 m=1
XRP9 bp1 bp2u avss rppd w=1u l=13.63u b=0 m=1
XRP10 bp2u bp2 avss rppd w=1u l=13.63u b=0 m=1
XRP11 bp2 bp3u avss rppd w=1u l=13.63u b=0 m=1
XRP12 bp3u bp3 avss rppd w=1u l=13.63u b=0 m=1

* n string
XRN6 tn3 tn3u avss rppd w=1u l=13.63u b=0 m=1
XRN5 tn3u tn2 avss rppd w=1u l=13.63u b=0 m=1
XRN4 tn2 tn2u avss rppd w=1u l=13.63u b=0 m=1
XRN3 tn2u tn1 avss rppd w=1u l=13.63u b=0 m=1
XRN2 tn1 tn1u avss rppd w=1u l=13.63u b=0 m=1
XRN1 tn1u inn avss rppd w=1u l=13.63u b=0 m=1
XRN7 inn bn1u avss rppd w=1u l=13.63u b=0 m=1
XRN8 bn1u bn1 avss rppd w=1u l=13.63u b=0 m=1
XRN9 bn1 bn2u avss rppd w=1u l=13.63u b=0 m=1
XRN10 bn2u bn2 avss rppd w=1u l=13.63u b=0 m=1
XRN11 bn2 bn3u avss rppd w=1u l=13.63u b=0 m=1
XRN12 bn3u bn3 avss rppd w=1u l=13.63u b=0 m=1

.ends ladder
