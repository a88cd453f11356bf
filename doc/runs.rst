Recorded runs
=============

Runs that are too long for CI are make targets, and their results are kept here with the commit that
made them, failures included. CI's own figures are in the README's results table.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench at four corners that the signoff corners do not
cover: slow transistors with fast passives (slow_fastrc: ss, bcs, 1.08 V, -20 C), fast transistors with
slow passives (fast_slowrc: ff, wcs, 1.32 V, 85 C), slow and cold at high supply (slow_cold_high: ss,
wcs, 1.32 V, -20 C) and fast and hot at low supply (fast_hot_low: ff, bcs, 1.08 V, 85 C). The block
benches below ran on commit d782ed8 (``signoff sim sweeps/crossed.toml ota1 ota2 reference quantizer``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_fastrc
     - fast_slowrc
     - slow_cold_high
     - fast_hot_low
   * - ``ota1.gain_db``
     - ≥ 60
     - 81.7
     - 64.2
     - 83.5
     - 65.3
   * - ``ota1.pm_deg``
     - ≥ 55
     - 65.2
     - 70.4
     - 71.4
     - 61.2
   * - ``ota1.cmfb_pm_deg``
     - ≥ 45
     - 52.2
     - 59.3
     - 63.0
     - 49.1
   * - ``ota1.reset_pm_deg``
     - ≥ 45
     - 61.7
     - 67.8
     - 70.9
     - 54.5
   * - ``ota2.pm_deg``
     - ≥ 55
     - 62.5
     - 66.4
     - 63.8
     - 64.1
   * - ``ota2.cmfb_pm_deg``
     - ≥ 45
     - **44.4 (missed)**
     - 61.0
     - 63.4
     - 47.1
   * - ``ota2.reset_pm_deg``
     - ≥ 45
     - 58.4
     - 61.8
     - 61.0
     - 57.1
   * - ``reference.pm_deg``
     - ≥ 45
     - 66.1
     - 78.7
     - 77.3
     - 68.3
   * - ``quantizer.resolve_ns``
     - ≤ 7.81
     - 0.53
     - 0.23
     - 0.30
     - 0.33

All seven trip points stayed within 4 mV of ideal at every crossing. OTA2's common-mode loop misses its
margin by 0.6 deg at slow_fastrc (code 15), and the case stays in ``signoff/pending``. The DAC and trim
benches at the crossings are below.

The same crossings on commit 01b8496 (``make crossed``, with integrator1 as drawn, the faster OTA1
start-up and the trim bench releasing 500 ns after the ramp):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_fastrc
     - fast_slowrc
     - slow_cold_high
     - fast_hot_low
   * - ``ota1.gain_db``
     - ≥ 60
     - 81.0
     - 63.4
     - 82.8
     - 64.5
   * - ``ota1.pm_deg``
     - ≥ 55
     - 61.3
     - 67.7
     - 70.6
     - 58.4
   * - ``ota1.cmfb_pm_deg``
     - ≥ 45
     - **44.7 (missed)**
     - 53.6
     - 56.7
     - **42.7 (missed)**
   * - ``ota1.reset_pm_deg``
     - ≥ 45
     - 55.2
     - 62.4
     - 67.6
     - 48.6
   * - ``ota1.startup_ns``
     - 
     - 136
     - 275
     - 305
     - 184
   * - ``ota2.cmfb_pm_deg``
     - ≥ 45
     - **44.4 (missed)**
     - 61.0
     - 63.4
     - 47.1
   * - ``reference.pm_deg``
     - ≥ 45
     - 65.8
     - 78.7
     - 77.2
     - 68.1
   * - ``quantizer.resolve_ns``
     - ≤ 7.81
     - 0.53
     - 0.23
     - 0.30
     - 0.33
   * - ``trim.rc_error_pct`` (code)
     - ±6 %
     - stopped at 460 ns
     - +0.89 (0)
     - +1.91 (1)
     - +1.43 (13)

OTA1's start-up aid took about 6 deg from its common-mode loop, which now misses 45 deg at fast_hot_low
and slow_fastrc. The trim bench at slow_fastrc stopped with "timestep too small" at 460 ns, during
start-up. OTA2's loop still misses by 0.6 deg at slow_fastrc. All three stay in ``signoff/pending``.
The dac bench has no row in the crossed configuration and did not run.

The same crossings on commit a073f3c (``signoff run sweeps/crossed.toml -j 2``, with OTA1's larger
pair, vbp leg and tail bypass, OTA2's margin fix and wider slow pair, and the cascoded DACs, whose bench
now has rows here):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_fastrc
     - fast_slowrc
     - slow_cold_high
     - fast_hot_low
   * - ``ota1.gain_db``
     - ≥ 60
     - 80.7
     - 63.1
     - 82.6
     - 64.2
   * - ``ota1.pm_deg``
     - ≥ 55
     - 60.7
     - 66.8
     - 70.3
     - 59.3
   * - ``ota1.cmfb_pm_deg``
     - ≥ 45
     - 49.1
     - 55.4
     - 58.9
     - 46.1
   * - ``ota1.reset_pm_deg``
     - 
     - 51.9
     - 58.5
     - 64.9
     - 45.2
   * - ``ota2.pm_deg``
     - ≥ 55
     - 63.7
     - 67.6
     - 63.7
     - 66.0
   * - ``ota2.cmfb_pm_deg``
     - ≥ 45
     - 47.2
     - 63.4
     - 63.3
     - 48.4
   * - ``reference.pm_deg``
     - ≥ 45
     - 66.0
     - 78.7
     - 77.3
     - 68.3
   * - ``quantizer.resolve_ns``
     - ≤ 7.81
     - 0.53
     - 0.23
     - 0.30
     - 0.33
   * - ``trim.rc_error_pct`` (code)
     - ±6 %
     - +3.53 (15)
     - +1.12 (0)
     - +2.01 (1)
     - +1.63 (13)
   * - ``dac.sat_margin_mv``
     - ≥ 0
     - 40.8
     - 65.4
     - 51.0
     - 17.9
   * - ``dac.en_on_ns``, ``dac.en_off_ns``
     - ≤ 10
     - 2.4, 2.2
     - 4.7, 3.5
     - 2.6, 2.9
     - 1.9, 2.1
   * - ``dac.settle_bias_ns``
     - ≤ 600
     - **1895 (missed)**
     - **2277 (missed)**
     - **2171 (missed)**
     - **1897 (missed)**

Every row is met at the four crossings except the DACs' bias start-up, which misses at every corner,
signoff corners included (row ``dac_bias_settle`` in ``signoff/pending``). The trim bench runs at all
four crossings since it holds x2 apart (failure note "Trim bench stopped by a metastable comparator").
At slow_cold_high the ota1 bench's start-up transient found its initial point, with the supplies at
zero, only by ngspice's transient fallback. Its AC operating points converged directly and passed the
bench's common-mode checks.

Headroom at -3 dBFS
-------------------

The tone bench with its amplitude raised to -3 dBFS (0.3536 V differential peak), one run per line,
on integrator 2 of commit 1b55fe3 with the first cut's integrator 1 and DAC. The figure is the least
distance of any integrator output from either rail over the 160 conversion cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - R21 C2 error at the code
     - x2 peak, differential
     - ``tone.headroom_mv``
   * - slow_hot
     - 0
     - -7.3 %
     - 0.70 V
     - 185.1
   * - slow_cold
     - 1
     - -5.4 %
     - 0.82 V
     - **123.9 (missed)**
   * - slow_cold, code 3 loaded, no search
     - 3
     - +1.6 %
     - 0.76 V
     - 159.2

OTA2's output stage still has 64 dB of gain 150 mV from either rail at slow_cold, so the loop asks for
more swing than planned. The reasons are a code two steps short of integrator 2's best at slow_cold and
OTA2's gain-bandwidth of 212 MHz (slow_cold) against the 300 MHz planned
(``doc/failures/headroom-minus3dbfs.rst``).

The same runs on commit a073f3c (OTA2's margin fix and wider slow pair, OTA1's larger pair and tail
bypass, cascoded DACs), with the code that each search found (``signoff sim`` of a scratch copy of the
tone deck with ``amp`` at 0.3536):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Least headroom, first 32 cycles after the release
     - Least headroom, last 128 cycles
     - ``tone.headroom_mv``
   * - slow_cold
     - 1
     - 168.7 mV
     - 160.8 mV
     - 160.8
   * - slow_hot
     - 0
     - 148.9 mV
     - 179.7 mV
     - **148.9 (missed)**

slow_cold now keeps 150 mV. slow_hot misses it by 1.1 mV, in the first 32 cycles after the release,
where the tone is already applied, and keeps 179.7 mV after them. Both are set by x2. The split by
window comes from the saved waveforms of the same runs.

Trim centring and drift
-----------------------

``sweeps/trim.toml`` holds the trim benches outside CI: ``trim`` searches and verifies at a corner, and
``trim_drift`` searches at the corner and then loads the code found and verifies it at -20 C and 85 C.
Single runs without mismatch so far:

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - RC error
   * - integrator 1 of the first cut, tt, ``trim_drift`` (commit a221790)
     - 6
     - -2.39 % at 27 C, -3.51 % at -20 C, -0.72 % at 85 C
   * - this cut's integrator 1 with a 3.87 um unit, first cut's DAC, tt, ``trim`` releasing 1 us after
       the ramp (commit d66b549)
     - 7
     - +0.10 %
   * - the same with a 3.8 um unit (commit 0c2921e)
     - 9
     - +2.37 %
   * - the 3.8 um unit with the cascoded DAC, release 500 ns after the ramp
     - 7
     - -3.61 %

The drift from a 27 C trim on the first cut's integrator was -1.1 % at -20 C and +1.7 % at 85 C, more than
the +1.0 % that rppd alone gives, and the trim budget in the design note takes it.

Trim under mismatch
~~~~~~~~~~~~~~~~~~~

``signoff run sweeps/trim.toml -j 3`` on commit f75e8fa, 20 mismatch samples a corner. That commit
simulated integrator1's schematic (the sweeps took the drawn integrator1 only later) and carried the
reference of the third threshold attempt, which was taken back afterwards
(``doc/failures/threshold-reference-mirrors.rst``), so the spread below is somewhat narrower than the
design as built would give. At tt, ``trim_drift`` searched at 27 C and verified the code found at
-20 C and 85 C.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Samples
     - Codes
     - RC error after trim, least to greatest
     - Mean, sigma
   * - slow_cold
     - 20
     - 1 to 3
     - -1.09 % to +5.10 %
     - +1.81 %, 1.62 %
   * - slow_hot
     - 20
     - 0 to 2
     - -1.91 % to +4.27 %
     - +1.02 %, 1.64 %
   * - tt, 27 C
     - 18
     - 7 and 8
     - +0.18 % to +3.61 %
     - +1.62 %, 1.34 %
   * - tt, -20 C with the 27 C code
     - 18
     - 
     - -0.88 % to +2.55 %
     - +0.56 %, 1.34 %
   * - tt, 85 C with the 27 C code
     - 18
     - 
     - +1.82 % to +5.29 %
     - +3.26 %, 1.34 %

Every sample that ran stays within ±6 %, the worst at +5.29 % (85 C) and +5.10 % (slow_cold). The drift
from the 27 C trim was -0.99 % to -1.10 % at -20 C and +1.57 % to +1.70 % at 85 C in every sample.
Two of the 20 tt samples (2 and 10) stopped in their -20 C run with "timestep too small" 55 ns to 58 ns
into the supply ramp, so their three figures are missing. The runs with integrator1 as drawn and the
reference as built were not made.

Trim under mismatch on the design as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run sweeps/trim.toml -j 6`` on commit a073f3c, with integrator1 as drawn, the reference and
DACs as built, and the trim bench's x2 held apart. The trim bench ran its 20 samples at slow_cold and at
slow_hot. At tt the drift bench searched at 27 C and verified the code found at -20 C and 85 C, 20 samples.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Samples
     - Codes
     - RC error after trim, least to greatest
     - Mean, sigma
   * - slow_cold
     - 19 of 20
     - 0 and 1
     - -1.35 % to +3.23 %
     - +1.46 %, 1.73 %
   * - slow_hot
     - 20
     - 0
     - +1.56 % to +2.57 %
     - +2.12 %, 0.31 %
   * - tt, 27 C
     - 19 of 20
     - 5 to 7
     - -1.54 % to +3.86 %
     - +0.87 %, 1.51 %
   * - tt, -20 C with the 27 C code
     - 19 of 20
     - 
     - -2.66 % to +2.74 %
     - -0.24 %, 1.51 %
   * - tt, 85 C with the 27 C code
     - 19 of 20
     - 
     - +0.17 % to +5.64 %
     - +2.59 %, 1.53 %

Sample 5 at slow_cold stopped with "timestep too small" at 72 ns, during the supply ramp, which is the
numerical stop of the failure note "Quantizer clock gate taken back". At slow_hot every sample lands
on code 0, the end of the range, so the spread there is the spread of the RC itself and not of the
search. The drift from the 27 C trim was
-1.06 % to -1.15 % at -20 C and +1.64 % to +1.79 % at 85 C in every sample, and the worst part reaches
+5.64 % at 85 C, inside ±6 % by 0.36 %. Sample 11 stopped in its -20 C run at 69 ns, during the supply
ramp. A second draw of five samples (``--seed 2``, scratch configuration with the drift rows only) gave
four more with the same drift, from -1.59 % to +1.95 % at 27 C, -2.64 % to +0.84 % at -20 C and +0.04 %
to +3.69 % at 85 C, and its third sample stopped the same way at 69 ns. The signoff run ended SIGNOFF
FAIL on the stopped samples alone, and every sample that ran is within ±6 %.

