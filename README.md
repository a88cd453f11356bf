# luzdeltasigma

luzdeltasigma is a continuous-time, second-order, 3-bit delta-sigma modulator with production RC trim,
for one baseband channel of the receiver in a wearable health patch. It converts a 1 MHz band at a
64 MHz clock (OSR 32) with a peak SNDR of 68 dB or more, from 1.08 V to 1.32 V and -20 C to 85 C, on
IHP SG13G2 with sg13_lv devices. Full scale is 1.0 Vpp differential (4 vref), so the quantizer step is
142.9 mV.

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

Every figure below comes from transistor-level schematics (no layout is drawn yet) simulated in ngspice
with the kit's models and junction areas, through `signoff`. Two kinds of run made them. Run A is a whole
`signoff run signoff/luzdeltasigma.toml` on commit 842db03. Runs B are `signoff sim` of single benches
on later commits (named in the table), made after the reference bench, the noise bench, OTA2's
common-mode integrator and the quantizer changed. CI repeats all of them at the four locked corners
(tt, slow_cold, slow_hot, fast_cold).

| Row (figure) | Limit | tt | slow_cold | slow_hot | fast_cold | Made by |
|---|---|---|---|---|---|---|
| Peak SNDR, model (`model.sndr_db`) | ≥ 68 dB | | | | | not built: the real-number model comes later |
| Input-referred noise, 1 kHz to 1 MHz (`noise.vn_uvrms`, .noise estimate) | ≤ 60 µVrms (stretch 45) | 41.9 | 40.4 | 48.3 | 36.4 | runs B, noise bench of 1e57575 |
| RC error after trim (`trim.rc_error_pct`) | ±6 % | -2.61 (code 6) | -1.35 (code 1) | -1.98 (code 0) | -0.48 (code 15) | runs B, trim bench of a9770c0 |
| OTA1 DC gain (`ota1.gain_db`) | ≥ 60 dB | 76.0 | 77.6 | 72.6 | 78.4 | run A |
| OTA1 phase margin (`ota1.pm_deg`) | ≥ 55° | 76.5 | 80.5 | 80.2 | 70.9 | run A |
| OTA1 gain, 20 mismatch samples a corner | ≥ 60 dB | | | 72.3 (least) | | run A |
| OTA1 phase margin, 20 mismatch samples a corner | ≥ 55° | | | | 69.2 (least) | run A |
| OTA1 common-mode loop margin (`ota1.cmfb_pm_deg`) | ≥ 45° | 53.6 | 59.8 | 57.1 | 49.0 | run A |
| OTA2 phase margin (`ota2.pm_deg`) | ≥ 55° | 68.0 | 69.7 | 75.6 | 61.1 | runs B, integrator2 of 1e57575 |
| OTA2 common-mode loop margin (`ota2.cmfb_pm_deg`) | ≥ 45° | 54.9 | 56.6 | 54.6 | 50.6 | runs B, integrator2 of 1e57575 |
| Reference loop margin (`reference.pm_deg`) | ≥ 45° | 74.3 | 77.2 | 78.6 | 67.2 | runs B, reference bench of 1e57575 |
| Comparator decision, 5 mV overdrive (`quantizer.resolve_ns`) | ≤ 7.81 ns | 0.32 | 0.57 | 0.56 | 0.21 | runs B, quantizer of e7f8cfb |
| Comparator rising trip, 3σ of 30 samples (`comparator_offset.trip_rise_mv`) | ±15 mV | | 11.0 | | | run A |
| Comparator falling trip, 3σ of 30 samples (`comparator_offset.trip_fall_mv`) | ±15 mV | | 10.1 | | | run A |
| Integrator headroom, -6 dBFS tone (`tone.headroom_mv`) | ≥ 150 mV | 243 | 262 | 185 | 371 | runs B, tone bench of 3fe3e32 |
| Tone level, one-bin DFT (`tone.level_dbfs`) | -6.5 to -5.5 dBFS | -5.91 | -5.79 | -5.80 | -5.92 | runs B, tone bench of 3fe3e32 |
| Tone against the model (`tone.model_error_db`) | ±0.5 dB | | | | | not built: waits for the model |
| Common-mode start-up (`tone.startup_ns`) | ≤ 400 ns | 134 | 235 | 156 | 104 | runs B, tone bench of 3fe3e32 |
| SNDR, transistors, -3 dBFS (`conversion.sndr_db`) | ≥ 68 dB | 71.2 | | | | run B, conversion bench of 3fe3e32 (512 cycles from the 128th after release, 2.9 s of CPU a cycle) |
| Supply power while converting (`conversion.power_mw`) | ≤ 3.6 mW | 2.37 | | | | run B, conversion bench of 3fe3e32 (512 cycles from the 128th after release, 2.9 s of CPU a cycle) |
| Trim logic bench, reset test, flow (`logic.*`, `flow.*`) | 0 failures, 0 unknowns, no violation, slack ≥ 0 | | | | | not built yet |

Not built yet, and listed in `signoff/pending`: the real-number model and its two rows, the trim
logic's own bench and flow, and the layout of integrator1. The stretch rows are printed and gate
nothing: the noise stretch (45 uVrms) is missed at slow_hot (48.3). The trim codes are those that the
search found, and the RC error is measured after the search on a copy of the first integrator at that
code (the trim bench). Power is the mean from avdd and dvdd over the record, with the bench's 10 uA
ibias; the trim logic runs in Icarus and draws no simulated power.

## Trim and the stored code

After reset the code is 8 and both integrators are held in reset, with both DACs off, until a code is
applied. The tester trims a part as follows.

1. Power up, start the clock and wait at least 1.7 us after the supply ramp, so that the reference and
   both common-mode loops have settled (the benches release `rst_n` 1.7 us after the ramp, because
   OTA1's common mode takes up to about 1.5 us to settle in reset).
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
part again at another temperature. A new search or screen always starts from reset. The design note
(`doc/design_note.rst`) gives the trim budget.

| Port of `trim_search` | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock, asynchronous reset (code 8, integrators held) |
| trim | input | high starts a search, or with load a verify of the stored code |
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
