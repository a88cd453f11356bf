"""Figures of the trim benches: the code found, and R1 C1 from integrator 1's ramp in the verify step."""
import sys

import numpy as np

from . import bench
from .waves import MeasurementError, falling_edges, read_wrdata, rising_edges

SETTINGS = ["ts_ns", "vtrim_mv", "tau1_ns"]
# ramp window in clock periods after the verify step's release
VERIFY_WINDOW = (2, 14)
LOGIC = ["v(lrst1)", "v(lsearch)", "v(lmeasure)", "v(done)", "v(pass)"] + [f"v(lcode{k})" for k in range(4)]


def verify_release(columns, threshold):
    """Release of integrator 1 in the verify step: rst1 falls while the quantizer watches integrator 1
    and the half step is in."""
    time = columns["time"]
    falls = falling_edges(time, columns["v(lrst1)"], threshold)
    watching = np.interp(falls, time, columns["v(lmeasure)"]) > threshold
    searching = np.interp(falls, time, columns["v(lsearch)"]) > threshold
    found = falls[watching & ~searching]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} verify steps found, one expected")
    return found[0]


def verified_rc(columns, settings, threshold, plus, minus):
    """RC error of integrator 1 at the applied code, from its ramp in the verify step, with the time
    at which the logic said it was done and its pass flag."""
    ts = settings["ts_ns"] * 1e-9
    time = columns["time"]
    start, stop = (verify_release(columns, threshold) + k * ts for k in VERIFY_WINDOW)
    done = rising_edges(time, columns["v(done)"], threshold)
    if len(done) == 0 or done[0] < stop:
        raise MeasurementError("the search and verify had not finished before the end of the measure")
    tau = bench.ramp_time_constant(columns, plus, minus, settings["vtrim_mv"] * 1e-3, start, stop)
    return {
        "rc_error_pct": 100 * (tau / (settings["tau1_ns"] * 1e-9) - 1),
        "trim_pass": float(np.interp(done[0] + ts, time, columns["v(pass)"]) > threshold),
        "done_s": done[0],
    }


def applied_code(columns, threshold):
    return sum(1 << k for k in range(4) if columns[f"v(lcode{k})"][-1] > threshold)


def measure(waves_path, log_path):
    """Code, RC error and pass flag of one trim run."""
    settings = bench.printed_settings(log_path, SETTINGS)
    columns = read_wrdata(waves_path, ["v(avdd)", "v(x1p)", "v(x1n)"] + LOGIC)
    threshold = columns["v(avdd)"].max() / 2
    result = verified_rc(columns, settings, threshold, "v(x1p)", "v(x1n)")
    return {
        "code": applied_code(columns, threshold),
        "rc_error_pct": result["rc_error_pct"],
        "trim_pass": result["trim_pass"],
        "cpu_s": bench.transient_cpu_seconds(log_path),
    }


def main():
    return bench.post("trim", "trim_waves.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
