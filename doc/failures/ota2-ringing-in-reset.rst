OTA2 ringing in reset
=====================

In the tone runs x2p and x2n rang at about 300 MHz, 0.44 V peak-to-peak differential, through the
whole trim search at tt and fast_cold (0.08 V at slow_hot). Integrator 2 alone, held in reset after a
supply ramp, rang at 0.36 V peak-to-peak at both corners and never settled.

Cause: the reset switch closed across C2 and Rz together, so OTA2 became a unity follower. Its feedback
factor rose from 0.39 in conversion to nearly 1, and the compensation had only been benched in the
conversion network.

Fix: the switch now closes across C2 alone, in series with Rr (5.0 kOhm), so Rz and Rr stay in the
loop and the feedback factor in reset is about 0.33. The ota2 bench breaks the loop in the reset
network at codes 0, 8 and 15 (reset_pm_deg): 52.7 deg at fast_cold and 59.2 deg to 66.4 deg at the
other corners, with code 15 the worst everywhere. Rr alone is worth about 6 deg at fast_cold, where
C2 with only its switch gave 46.5 deg. The same transient of integrator 2 alone now shows under 1 uV
of ripple at tt and fast_cold.

Note that integrator 2 is now an inverting amplifier in reset, with a gain of (Rz + Rr)/R21, about 2.
During the search x2 follows integrator 1 at twice its swing (about 0.86 V differential when integrator
1 reaches 3 delta) and may clip at the slow corners, which is harmless because the quantizer reads
integrator 1 then. C2 is discharged in a few ns, and with integrator 1 also reset for the 4 cycles
before conversion, x2 starts at vcm apart from DAC2's direct term through Rz.
