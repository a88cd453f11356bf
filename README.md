# luzdeltasigma

luzdeltasigma is a continuous-time, second-order, 3-bit delta-sigma modulator with production RC trim,
for one baseband channel of the receiver in a wearable health patch. It converts a 1 MHz band at a
64 MHz clock (OSR 32) with a peak SNDR of 68 dB or more, from 1.08 V to 1.32 V and -20 C to 85 C, on
IHP SG13G2 with sg13_lv devices. Full scale is 1.0 Vpp differential (4 vref), so the quantizer step is
142.9 mV. `ibias` takes 10 uA into the pin, from a source tied to avdd; `vref` takes 0.25 V and is a
high-impedance input.

## Block diagram

```
            R1           C1 (4-bit trim + half step)      R21        C2 (trim) + Rz
 inp/inn ──/\/\──┬──[OTA1]──┬── x1 ───────────────────────/\/\──┬──[OTA2]──┬── x2 ──┐
                 │          │  (to quantizer in trim mode)      │          │        │
               DAC1 ◄───────┼───────────────────────────────  DAC2 ◄───────┼──┐     │
                 ▲                                                         │  │     ▼
                 └──────────── dout[6:0] ◄── DAC latches ◄── 7 comparators ◄─ ladder
                                  (falling edge)            (rising edge)
   reference: vref across rppd -> DAC and ladder currents; ibias -> OTA and comparator bias; vcm
   trim_search.sv: successive-approximation search of the RC code, integrator resets, DAC enable
```

The loop filter is a CIFB cascade of two active-RC integrators. The comparators sample OTA2's output on
the rising clock edge and the DACs switch on the falling edge, so the excess loop delay is half a period
by design. The NRZ current of DAC2 through Rz, in series with C2, is the direct path that this delay
needs, with coefficients from impulse-invariant mapping of

    NTF(z) = (1 - z^-1)^2 / (1 - 0.4 z^-1 + 0.2 z^-2)

Each integrator capacitor has a 4-bit binary trim array in 3 % steps (±22.5 %). In trim mode the tester
drives 80.4 mV differential into the input resistors, and the trim logic finds the code at which the first
integrator reaches the top threshold (3Δ) at the 16th cycle.

## Results

The figures below come from one CI run ("run H": `bash .ci/run` from a clean clone of commit 1824e63,
with an empty HOME, on an 8-core machine that ran nothing else), through `signoff`. integrator1 is
simulated as drawn (Magic's extraction with its fingers merged back) in both configurations; every other
block is a schematic with junction areas and estimated wire loads between blocks. Run H took 2446 s of
wall time and 157.5 CPU-minutes (user 157m28s, system 0m46s) and ended with SIGNOFF PASS for integrator1
and SIGNOFF OPEN for luzdeltasigma, whose failing items are all in `signoff/pending`. The stretch rows
are printed and gate nothing.

| Row (figure) | Limit | tt | slow_cold | slow_hot | fast_cold | Made by |
|---|---|---|---|---|---|---|
| Peak SNDR, model (`model.sndr_db`) | ≥ 68 dB | | | | | not built: the real-number model comes later |
| Input-referred noise (`noise.vn_uvrms`, .noise estimate) | ≤ 60 µVrms | 45.53 | 44.44 | 51.82 | 39.96 | run H |
| RC error after trim (`tone.rc_error_pct`) | ±6 % | +1.54 (code 6) | +2.58 (code 1) | +1.89 (code 0) | +0.60 (code 14) | run H, tone bench |
| R21 C2 error at that code (`tone.rc2_error_pct`, own row) | ±6 % | +5.40 | **+6.42** | **+8.53** | +3.79 | run H, tone bench (open) |
| Verify step passes (`tone.trim_pass`, own row) | 1 | 1 | 1 | 1 | 1 | run H, tone bench |
| OTA1 DC gain, as drawn (`ota1.gain_db`), and least of 20 mismatch samples | ≥ 60 dB | 77.8 / 77.4 | 80.8 / 80.6 | 74.5 / 74.1 | 79.9 / 79.4 | run H |
| OTA1 phase margin, as drawn (`ota1.pm_deg`), and least of 20 mismatch samples | ≥ 55° | 64.6 / 63.9 | 70.0 / 68.9 | 66.6 / 66.1 | 61.2 / 59.2 | run H |
| OTA1 input offset, 3σ of 20 samples, as drawn (`ota1.offset_mv`, own row) | ±1 mV | -0.48 to +0.53 | -0.48 to +0.52 | -0.48 to +0.54 | -0.48 to +0.53 | run H |
| OTA1 common-mode loop margin (`ota1.cmfb_pm_deg`) | ≥ 45° | 52.0 | 57.4 | 54.0 | 47.4 | run H |
| OTA1 margin in reset (`ota1.reset_pm_deg`, own row) | ≥ 45° | 55.5 | 64.7 | 58.2 | 51.8 | run H |
| OTA2 phase margin (`ota2.pm_deg`) | ≥ 55° | 65.1 | 66.6 | 72.2 | 58.6 | run H |
| OTA2 common-mode loop margin (`ota2.cmfb_pm_deg`) | ≥ 45° | 56.5 | 58.5 | 58.4 | 51.2 | run H |
| OTA2 margin in reset (`ota2.reset_pm_deg`, own row) | ≥ 45° | 61.4 | 65.2 | 68.7 | 54.8 | run H |
| Reference loop margin (`reference.pm_deg`) | ≥ 45° | 74.4 | 77.3 | 78.7 | 67.4 | run H |
| Comparator decision, 5 mV overdrive (`quantizer.resolve_ns`) | ≤ 7.81 ns | 0.32 | 0.57 | 0.56 | 0.21 | run H |
| Comparator trip points, 3σ of 30 samples (`comparator_offset.trip_rise_mv`, `trip_fall_mv`) | ±15 mV | | -8.7 to +10.8 (rise), -9.2 to +10.1 (fall) | | | run H |
| Whole top threshold, 3σ of 30 samples (`threshold.top_error_mv`, own row) | ±8 mV | | **-20.0 to +17.8** (σ 6.3 mV, 29 samples ran) | | | run H; sample 18 stopped, so signoff printed no figure and the spread is taken from the 29 logs (open) |
| Integrator headroom, -6 dBFS tone (`tone.headroom_mv`) | ≥ 150 mV | 334 | 163 | 210 | 396 | run H, tone bench |
| Tone level, one-bin DFT (`tone.level_dbfs`) | -6.5 to -5.5 dBFS | -5.94 | -5.87 | -5.95 | -5.91 | run H, tone bench |
| Tone against the model (`tone.model_error_db`) | ±0.5 dB | | | | | not built: waits for the model |
| Common-mode start-up (`tone.startup_ns`) | ≤ 400 ns | 306 | 257 | 318 | 276 | run H, tone bench |
| SNDR, transistors, -3 dBFS (`conversion.sndr_db`) | ≥ 68 dB | 79.96 | | | | run H, conversion bench at code 6 |
| Supply power while converting (`conversion.power_mw`) | ≤ 3.6 mW | 2.48 | | | | run H, conversion bench |
| DAC saturation margin, both DACs (`dac.sat_margin_mv`, own row) | ≥ 0 mV | 56.7 | 43.3 | 28.1 | 78.5 | run H |
| DAC enable and disable (`dac.en_on_ns`, `dac.en_off_ns`, own rows) | ≤ 10 ns | 2.1, 2.8 | 2.3, 2.6 | 2.5, 3.1 | 2.0, 2.8 | run H |
| DAC bias start-up (`dac.settle_bias_ns`, own row) | ≤ 600 ns | **1993** | **2303** | **2453** | **1651** | run H (open) |
| Trim logic bench, reset test, flow (`logic.*`, `flow.*`) | 0 failures, 0 unknowns, no violation, slack ≥ 0 | | | | | not built yet |

integrator1 is drawn as a block of 359 um by 421 um, with C1 in a two-dimensional common-centroid array
inside a ring of dummy units (`doc/design_note.rst`). Its layout passes drc, lvs and pex in
`signoff/integrator1.toml`, whose planted layout fault (two trim buses swapped) is caught by lvs. The
transistor SNDR read 72.71 dB in run D, 69.64 dB in run F and 79.96 dB in run H. Between runs F and H
only integrator1's substrate tie strips changed, which add about 20 fF to its extracted wiring
(`integrator1.wiring_fF` 4725 fF in run H, 4705 fF in a pex run on 0c53ff0), and with a second strip over
the input pair (CI run of c24f40c) the same record read 74.05 dB. The same netlist gives the same figure
(79.96 dB in the CI runs of 244c80f and 1824e63), so one 512-cycle record moves by several dB on changes
far smaller than a design change, and cannot say what a change did to the SNDR; the model's SNDR and the
longer transistor record are still to come. The tone runs cost 3.5 s to 4.4 s of CPU a clock cycle in run
H, with CI's other runs on the machine; the same deck took 2.5 s to 2.8 s a cycle on a less loaded
machine (scratch runs on cca23ef). Runs outside CI (crossed corners, -3 dBFS headroom, trim under
mismatch and drift) are in `doc/runs.rst`.

![integrator1 layout](doc/integrator1_layout.png)

## Trim and the stored code

After reset the code is 8 and both integrators are held in reset, with both DACs off, until a code is
applied. The tester trims a part as follows.

1. Power up, start the clock and wait at least 500 ns after the end of the supply ramp, so that the
   reference and both common-mode loops have settled (the benches release `rst_n` 600 ns after the
   ramp starts; the reference takes up to 432 ns and OTA1's common mode up to about 260 ns).
2. Drive 80.4 mV differential into `inp`/`inn` around `vcm`, set `trim` high (and `load` low), then
   release `rst_n`. The logic takes its mode at the first clock edge after the release, so `trim`, `load`
   and `code_in` must be stable before it.
3. The search takes 84 cycles. Each bit, MSB first, resets C1 for 4 cycles, releases it, and keeps the bit
   when the top comparator's decision at the 16th rising edge (read at the 17th) says that integrator 1
   passed 3Δ. The half-step capacitor (1.5 % of C1) is disconnected during the search, which centres the
   residual.
4. A verify step of 22 cycles follows at the final code with the half step in. When it ends, `done` rises
   and `pass` says whether integrator 1 crossed 3Δ between the 15th and the 17th edge. The verify step uses
   the same input, amplifier and comparator as the search, so `pass` is a screen for a code at the end of
   its range and for gross faults. The ±6 % of the trim rests on the offset rows and the trim budget.
   Read `trim_code[3:0]` and `pass` after `done`.
5. Store the code outside the IP.

After every power-up the stored code is loaded with `load` while `trim` is low, and the integrators are
released 4 cycles later. With `trim` and `load` both high at the release of `rst_n` and the trim input
applied, the stored code is loaded and only verified (22 cycles, then `done` and `pass`), which screens a
part again at another temperature. While converting after a load, keep `trim` low: a rising `trim` starts
a new search at once, without a reset, and replaces the loaded code. The design note
(`doc/design_note.rst`) gives the trim budget.

| Port of `trim_search` | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock, asynchronous reset (code 8, integrators held) |
| trim | input | high starts a search (also while converting after a load), or with load at the release of rst_n a verify of the stored code |
| load, code_in[3:0] | input | load a stored code |
| comp_top | input | top comparator (dout6), valid after the falling edge |
| code[3:0] | output | code applied to both integrators |
| search | output | high during the search: half step off |
| measure | output | high during the search and the verify step: quantizer on integrator 1 |
| rst_int1, rst_int2 | output | integrator resets |
| dac_en | output | both DACs on |
| done | output | search or verify finished |
| pass | output | the verify step found the RC within about ±6 % |

## Set up and run

On a fresh machine with the tools below, from the project's root:

    make conversion          # the main job: the modulator converting at typical, bitstream SNDR and power
    bash .ci/run             # everything CI runs: builds the logic, runs pytest, then the sign-off

`make check` is the test command (pytest, then `signoff run` on each configuration in `signoff/`).
`.ci/run` installs NumPy 2 and pytest into its own environment under `build/venv`, calls `make check`,
and prints the open rows, its wall time and its CPU time on every exit. Single benches run with
`make sim-BENCH CORNER=slow_cold`, and `make help` lists the other targets, among them the runs that are
too long for CI (crossed corners, trim under mismatch and over temperature).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOSFETs, rppd, cap_cmim, standard cells |
| Icarus Verilog | the trim logic inside ngspice |
| Python 3 with NumPy 2, pytest | gm/ID tables, spectra, tone and trim measurements |
| `signoff` | the project's sign-off; it is required |

`signoff` runs every bench at its corners and holds each figure to the specification's locked rows.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the list of open rows, `signoff/pending`, which CI prints.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block: integrator1, integrator2, comparator, ladder, dac, reference (the leaf cells), quantizer, clock and the top level luzdeltasigma |
| `rtl/trim_search.sv` | the trim search logic |
| `layout/integrator1.py` | the layout of integrator1, drawn with the kit's PCells (`make layout`) |
| `scripts/merge_fingers.py` | merges the fingers of Magic's extraction back into multi-finger devices for simulation |
| `benches/` | ngspice decks, one per bench, and the includes that the transient decks share |
| `luzds/` | measurements: spectra, one-bin DFT, headroom, start-up, RC after trim; the trim drift bench |
| `scripts/gmid_tables.py`, `tables/` | gm/ID tables from ngspice sweeps at the four corners |
| `signoff/` | the sign-off configurations, the locked limits and the open rows |
| `sweeps/` | configurations of the runs outside CI: crossed corners, trim under mismatch and drift |
| `doc/` | design note, design review, recorded runs (`runs.rst`), notes on design failures, layout plot |
