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
common-mode integrator and the quantizer changed. CI repeats all of them. "Worst" is the worst corner
of the four locked corners (tt, slow_cold, slow_hot, fast_cold).

RESULTS_TABLE

Not met or not built yet, as listed in `signoff/pending`: the transistor SNDR at typical (59.2 dB
against 68 dB), the real-number model and its two rows, the trim logic's own bench and flow, and the
layout of integrator1. The model, logic and layout rows come with the next steps of the design.

## Set up and run

On a fresh machine with the tools below, from the project's root:

    make conversion          # the main job: the modulator converting at typical, bitstream SNDR and power
    bash .ci/run             # everything CI runs: builds the logic, runs pytest, then the sign-off

`make check` is the test command (pytest, then `signoff run` on each configuration in `signoff/`, then
the list of open rows). Single benches run with `make sim-BENCH CORNER=slow_cold`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOSFETs, rppd, cap_cmim, standard cells |
| Icarus Verilog | the trim logic inside ngspice |
| Python 3 with NumPy, pytest | gm/ID tables, spectra and tone measurements |
| `signoff` | the project's sign-off; it is required |

`signoff` runs every bench at its corners and holds each figure to the specification's locked rows.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the list of open rows, `signoff/pending`, which CI prints.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block: integrator1, integrator2, comparator, ladder, dac, reference (the leaf cells), quantizer, clock and the top level luzdeltasigma |
| `rtl/trim_search.sv` | the trim search logic |
| `benches/` | ngspice decks, one per bench |
| `luzds/` | measurements: spectra, one-bin DFT, headroom, start-up |
| `scripts/gmid_tables.py`, `tables/` | gm/ID tables from ngspice sweeps at the four corners |
| `signoff/` | the sign-off configuration, the locked limits and the open rows |
| `doc/` | design review and notes on design failures |
