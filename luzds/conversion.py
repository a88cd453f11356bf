"""Figures of the conversion bench: SNDR of the output codes in 1 MHz, supply power and CPU time."""
import sys

import numpy as np

from . import bench
from .spectrum import sndr_db
from .waves import MeasurementError, read_wrdata, rising_edges

SAMPLE_RATE = 64e6
BAND = 1e6
SHORTEST = 512


def record_length(available):
    """Longest power-of-two record that fits, 512 cycles at least."""
    if available < SHORTEST:
        raise MeasurementError(f"{available} cycles after settling, at least {SHORTEST} needed")
    return 1 << int(np.floor(np.log2(available)))


def average_power_mw(columns, start, stop):
    time = columns["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasurementError("no waveform points in the power window")
    power = -(columns["v(avdd_src)"] * columns["i(vavdd)"] + columns["v(dvdd_src)"] * columns["i(vdvdd)"])
    return 1e3 * np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])


def measure(waves_path, log_path):
    columns = read_wrdata(waves_path, ["v(avdd)", "v(clk_logic)", "v(lrst2)", "i(vavdd)", "i(vdvdd)",
                                       "v(avdd_src)", "v(dvdd_src)"] + bench.OUTPUTS + bench.DOUT)
    settle = int(bench.printed_settings(log_path, ["settle_cycles"])["settle_cycles"])
    threshold = columns["v(avdd)"].max() / 2
    released = bench.conversion_edges(columns, settle + SHORTEST, threshold)
    edges = rising_edges(columns["time"], columns["v(clk_logic)"], threshold)
    edges = edges[edges >= released[settle]]
    count = record_length(len(edges))
    edges = edges[:count]
    codes = bench.codes_at(columns, edges, threshold)
    cpu = bench.transient_cpu_seconds(log_path)
    return {
        "sndr_db": sndr_db(codes, SAMPLE_RATE, BAND),
        "power_mw": average_power_mw(columns, edges[0], edges[-1]),
        "headroom_mv": bench.headroom_mv(columns, edges[0], edges[-1]),
        "record_cycles": count,
        "cpu_s_per_cycle": cpu / (columns["time"][-1] * SAMPLE_RATE),
        "cpu_s": cpu,
    }


def main():
    return bench.post("conversion", "conversion_waves.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
