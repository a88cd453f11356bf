Integrator 1 latched at avss during power-up
============================================

The start-up row measures how long after the supply ramp both integrator common modes stay within 10 mV
of vcm. With integrator 1 as drawn the tone bench gave 487 ns at slow_cold and 488 ns at slow_hot
against 400 ns (CI run of 74e3b39). We had put this down to the reference, because vcm itself moved by
up to 50 mV until about 400 ns.

A 1 us copy of the tone deck with OTA1's bias nodes saved (scratch runs at slow_cold on 5d124a7) showed
what happens instead. The reference delivers ibias to OTA1 about 30 ns after the ramp. The output stage
sinks mirror ibias directly and turn on at once, but the fold sinks wait for vbp and then vbn, and vbp
falls only as XMb1's 10 uA discharges some 3.5 pF of fold source gates. For about 40 ns the fold sources
win, o1 rises and the outputs fall to avss. Because integrator 1 is a follower in reset, the input pair
is then off as well. The tail bypass was meant to carry the tail current into the fold in this state,
but with its gate at vcm the tail sat at 0.1 V, the tail sources ran in triode and the bypass carried
too little. The outputs stayed at avss from 150 ns to 275 ns, until the slow loop had lifted cmslow far
enough, and then overshot to the upper rail before settling. The swing most likely reaches vcm through
the gates that sit on it (the bypass and the common-mode pairs), and that is what pulled vcm down.

Each change below was tried on the same deck, with integrator 1 extracted unless noted. The figures are
the settling times of integrator 1 and integrator 2 in ns after the ramp.

=====================================================================  =============  =============
Change (scratch runs)                                                  slow_cold      slow_hot
=====================================================================  =============  =============
none (commit 5d124a7)                                                  487 / 469      488 / 478
ideal 10 uA into both OTAs' ibias                                      461 / 441
ideal vcm                                                              358 / 337
vcm divider at 25 kOhm a side, 10 pF to each rail                      407 / 359
XMb1 at 30 uA (vbp leg)                                                434 / 362
XMb1 at 30 uA, vcm 10 pF, output stage sinks fed through 100 kOhm      450 / 433      404 / 479
XMb1 at 30 uA, vcm 10 pF, twice the slow tail                          limit cycle    limit cycle
XMb1 at 30 uA, vcm 4 pF, OTA2 slow pair 2u/4u                          398 / 332      414 / 336
XMb1 at 30 uA, vcm 10 pF, bypass 80u                                   333 / 300      347 / 406
XMb1 at 30 uA, vcm 4 pF, bypass 80u                                    341 / 310      352 / 410
the same with OTA2's slow pair at 2u/4u                                               352 / 311
=====================================================================  =============  =============

Where a row names vcm, its divider runs at 25 kOhm a side. Two of the runs with 10 pF on each side of vcm
stopped with "timestep too small" near the end of the ramp, so the decoupling stays at 4 pF.

Fix: XMb1 runs at 30 uA, so vbp is down within about 50 ns of ibias arriving. The tail bypass is twice
as wide (80u/1.3u a side), so it carries the tail with the tail sources still saturated, and the low
state no longer holds. The vcm divider runs at 25 kOhm a side with 4 pF to each rail, which roughly halves the
kicks on vcm. In the ota1 bench the wider bypass cost 0.6 dB of gain and raised the phase
margin by 3 deg at fast_cold (scratch run on cca23ef).

At slow_hot integrator 2 was then the last to settle, because OTA2's common mode sits 6.2 mV above vcm
there (ota2 bench). Its slow common-mode pair (0.5u/4u) needs 0.50 V of gate drive at 2 uA, which leaves
its tail source 38 mV, so the slow integrator has almost no gain. Its fix is described in the OTA2
section of the design note.

With every block as merged in the commit that adds this note (OTA1's larger pair, the cascoded DACs and
OTA2's wider slow pair), the same deck gives 306 / 224 ns at tt, 257 / 177 ns at slow_cold, 318 / 234 ns
at slow_hot and 276 / 213 ns at fast_cold. In these runs vcm comes at most
27 mV off avdd/2 between 100 ns and 600 ns, against 55 mV to 62 mV at the slow corners on 5d124a7.
