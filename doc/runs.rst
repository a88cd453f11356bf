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
