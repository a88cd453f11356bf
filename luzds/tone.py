"""Figures of the tone bench: tone level, integrator headroom, start-up and CPU time."""
import sys

import numpy as np

from . import bench
from .spectrum import level_dbfs, one_bin_amplitude
from .waves import MeasurementError, read_wrdata, rising_edges

CYCLES = 160
RECORD = 128
TONE_PERIODS = 2  # 1 MHz in 128 cycles of 64 MHz
CM_TOLERANCE = 0.010


def measure(waves_path, log_path):
    columns = read_wrdata(waves_path, ["v(avdd)", "v(clk_logic)", "v(vcm)", "v(lrst2)", "v(lsearch)"]
                          + bench.OUTPUTS + bench.DOUT + [f"v(lcode{k})" for k in range(4)])
    vdd = columns["v(avdd)"].max()
    threshold = vdd / 2
    edges = bench.conversion_edges(columns, CYCLES, threshold)
    codes = bench.codes_at(columns, edges[-RECORD:], threshold)
    amplitude = one_bin_amplitude(codes, TONE_PERIODS)

    ramp = rising_edges(columns["time"], columns["v(avdd)"], 0.9 * vdd)
    search = rising_edges(columns["time"], columns["v(lsearch)"], threshold)
    if len(ramp) == 0 or len(search) == 0:
        raise MeasurementError("the supply ramp or the start of the search is missing")

    code = sum(1 << k for k in range(4) if columns[f"v(lcode{k})"][-1] > threshold)
    cpu = bench.transient_cpu_seconds(log_path)
    cycles = columns["time"][-1] / (edges[1] - edges[0])
    return {
        "level_dbfs": level_dbfs(amplitude, bench.LEVELS / 2),
        "headroom_mv": bench.headroom_mv(columns, edges[0], edges[-1]),
        "startup_ns": bench.settling_ns(columns, ramp[0], search[0], CM_TOLERANCE),
        "trim_code": code,
        "cpu_s_per_cycle": cpu / cycles,
        "cpu_s": cpu,
    }


def main():
    return bench.post("tone", "tone_waves.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
