OTA1 common mode slow after power-up
====================================

The low-offset OTA1 moves its fast common-mode loop to the input pair's tail, and its fixed fold
sources carry less than the sinks so that it cannot lock at a rail in reset. After the supply ramp its
outputs first run to the upper rail and reach vcm only 0.9 us to 1.5 us later (ota1 bench, all
corners). A stripped trim run at tt that released rst_n 500 ns after the ramp took its first search step
with integrator 1 at 1.18 V common mode, and the search ended two codes low.

Cause: Cslow went to avdd and, together with the gate capacitance of M3s and M4s (a few pF, also to
avdd), held cmslow at the supply during the ramp. M3s and M4s were off, the fold current fell short and
the outputs ran to the upper rail. The slow loop then had to move cmslow by about 0.45 V with 2.5 uA.

Fix: Cslow goes to avss, so the ramp leaves cmslow near 0.6 avdd, close to its rest value, and the slow
tail is 7.5 uA. Two small clamps (XMsun, XMsup) pull cmslow down while o1 sits at avss, that is, while
the outputs are at the upper rail. The schematic then settles in reset within 10 mV as follows (ota1
bench, counted from the end of the 100 ns ramp):

============  ==========  ============
corner        startup_ns  cmfb_pm_deg
============  ==========  ============
tt            231         48.5
slow_cold     234         52.2
slow_hot      287         47.9
fast_cold     183         47.5
============  ==========  ============

The transient benches release rst_n at 600 ns. On the extracted integrator1 at slow_cold the common
mode still cycles between the rails in reset (``ota1-reset-cm-limit-cycle.rst``), so the start-up row
stays open until that is fixed.
