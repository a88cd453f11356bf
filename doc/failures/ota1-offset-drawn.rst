OTA1 offset wider on the drawn integrator1
==========================================

Symptom
-------

With integrator1 simulated as drawn, the row ``ota1_offset`` spread from -1.06 mV to +0.95 mV at
3 sigma (sigma 0.336 mV, 20 samples) at slow_cold, against 1 mV. The schematic gave -0.68 mV to
+0.45 mV (sigma 0.188 mV) in the same run, and both figures repeated at every corner. Both come from
``signoff sim signoff/luzdeltasigma.toml ota1 --corner slow_cold`` on commit 5d124a7, with and without
``--schematic``.

What was checked
----------------

The kit draws each MOSFET's threshold shift from a sigma of 3.9 mV (NMOS) or 2.2 mV (PMOS) over
sqrt(m w l) in um, with w the total width. The number of fingers does not enter. The merged netlist
was compared device by device with the schematic: every MOSFET has the schematic's total w, l and
ng, m is 1 everywhere, each schematic device is exactly one merged device, and the only extra device
is the pair's dummy pair of fingers, whose terminals are all on the tail. Swapping drain and source
(the merge writes them in name order) was checked on one NMOS and one PMOS and changes no current.
The input pair is drawn as one ABBA diffusion with both halves in it. So neither the merge nor the
layout gives any device the sigma of a smaller area.

We then measured the offset of each device group with the other groups' mismatch turned off
(``mm_ok=0``), on 40 copies of integrator1 in one DC deck at slow_cold (scratch runs, seed 11):

===========================  =========  =========
group                        schematic  drawn
                             sigma mV   sigma mV
===========================  =========  =========
input pair M1, M2            0.210      0.237
slow fold sources M3s, M4s   0.072      0.093
fold sinks M7, M8            0.068      0.078
tail bypass Mxn, Mxp         0.050      0.074
fixed fold sources M3, M4    0.047      0.058
cascodes M5, M6              0.015      0.019
cascode sinks M9, M10        0.009      0.013
output stage                 < 0.001    < 0.001
bias and common-mode loops   0          0
===========================  =========  =========

No group stands out. With every group on, five seeds of 40 copies each gave sigma 0.289 mV on the
schematic and 0.282 mV as drawn (200 samples each). The pair alone should give
sqrt(2) x 3.9 mV / sqrt(520) = 0.242 mV.

Cause
-----

There is no fault in the merge or the layout. OTA1's offset sigma is about 0.285 mV on both netlists,
so 3 sigma is about 0.86 mV, and a 20-sample estimate of it scatters by about 16 % at one sigma. The
fixed seeds draw the same samples at every corner, which is why each netlist repeated its own figure
at all four corners. The drawn netlist has other instances in another order, so the same seeds land
on other devices. Other seed sets show it directly (slow_cold, commit 5d124a7):

=========  ==========================  ==========================
``--seed``  schematic                   drawn
=========  ==========================  ==========================
1          -0.68 to +0.45 mV, met      -1.06 to +0.95 mV, missed
2          -1.00 to +0.68 mV, met      -0.94 to +0.85 mV, met
3          -1.16 to +0.92 mV, missed   -1.00 to +0.79 mV, missed
=========  ==========================  ==========================

The 0.58 mV to 0.68 mV of the schematic were a low draw, and the 400u/1.3u pair alone already took
0.73 mV of the 1 mV at 3 sigma.

Fix
---

The pair is now 500u/1.6u (800 um2 a side, the same W/L, so the same gm/ID and tail current). On 40
copies at slow_cold it brings sigma from 0.289 mV to 0.247 mV (scratch runs, seeds 11 to 14, 160
samples), so the true 3 sigma is about 0.74 mV. A 600u/1.3u pair gave the same sigma, but its higher
gm cost 3 deg of differential margin and left fast_cold at 54.4 deg. The larger gate capacitance on
the tail took about 2 deg from the common-mode loop, which the changes in
``ota1-crossed-cm-margin.rst`` win back.

The drawn integrator1 then gives, 20 samples a corner (``signoff sim signoff/luzdeltasigma.toml ota1
--corner CORNER`` on commit 998948e):

=========  ==================  =======  =======  ========  ======  ==========
corner     offset at 3 sigma   pm deg   pm deg   reset pm  cmfb    startup ns
           mV                  nominal  worst    deg       deg     nominal
                                        sample
=========  ==================  =======  =======  ========  ======  ==========
tt         -0.60 to +0.44      61.6     60.8     53.7      51.2    162
slow_cold  -0.58 to +0.44      67.5     66.6     63.2      56.2    177
slow_hot   -0.62 to +0.46      64.6     64.0     57.0      52.6    223
fast_cold  -0.59 to +0.42      57.5     56.1     49.4      47.8    237
=========  ==================  =======  =======  ========  ======  ==========

Gain stays above 74.8 dB in every sample. Note that another seed set, or a netlist with its devices in
another order, can read up to about 0.9 mV, because the true 3 sigma is about 0.74 mV.
