"""Shared parts of the transient benches' post-processing."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .waves import MeasurementError, falling_edges, rising_edges, thermometer_samples

DOUT = [f"v(dout{k})" for k in range(7)]
OUTPUTS = ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
LEVELS = 7  # thermometer bits; full scale is +-3.5 steps


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(bench_name, work):
    """Run work on the bench's run folder and print its figures; 1 when it cannot measure."""
    try:
        figures = work(run_dir())
    except MeasurementError as error:
        print(f"{bench_name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def post(bench_name, waves_name, measure):
    """A deck bench's measurement of the waves and log in its run folder."""
    return report(bench_name, lambda folder: measure(folder / waves_name, folder / "run.log"))


def transient_cpu_seconds(log_path):
    """CPU time of the transient, from the line that `rusage trantime` writes."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: simulator log is missing")
    found = re.findall(r"^Transient analysis time = ([0-9.eE+-]+)", log_path.read_text(), re.M)
    if not found:
        raise MeasurementError(f"{log_path}: no 'Transient analysis time' line")
    return float(found[-1])


def printed_settings(log_path, names):
    """Settings that a deck echoes as 'name = value' lines, by name."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: simulator log is missing")
    text = log_path.read_text()
    settings = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = ([0-9.eE+-]+)\s*$", text, re.M)
        if not found:
            raise MeasurementError(f"{log_path}: the deck did not print {name}")
        settings[name] = float(found[-1])
    return settings


def ramp_time_constant(columns, plus, minus, drive, start, stop):
    """Time constant of an integrator under a DC drive, from the rise of its differential output."""
    time = columns["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("the ramp window lies outside the waveforms")
    output = columns[plus] - columns[minus]
    rise = np.interp(stop, time, output) - np.interp(start, time, output)
    if rise <= 0:
        raise MeasurementError(f"{plus} less {minus} did not rise in the ramp window")
    return drive * (stop - start) / rise


def conversion_edges(columns, cycles, threshold):
    """Rising clock edges of the conversion phase, which starts when the second integrator's reset ends."""
    releases = falling_edges(columns["time"], columns["v(lrst2)"], threshold)
    if len(releases) == 0:
        raise MeasurementError("the integrators were never released from reset")
    edges = rising_edges(columns["time"], columns["v(clk_logic)"], threshold)
    edges = edges[edges > releases[-1]]
    if len(edges) < cycles:
        raise MeasurementError(f"{len(edges)} clock edges after release, {cycles} needed")
    return edges[:cycles]


def codes_at(columns, times, threshold):
    """Output code in quantizer steps, -3.5 to +3.5, at each sample time."""
    return thermometer_samples(columns, DOUT, times, threshold) - LEVELS / 2


def headroom_mv(columns, start, stop):
    """Least distance of any integrator output from either rail between start and stop."""
    time = columns["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasurementError("no waveform points in the headroom window")
    supply = columns["v(avdd)"][window]
    worst = np.inf
    for name in OUTPUTS:
        node = columns[name][window]
        worst = min(worst, node.min(), (supply - node).min())
    return 1e3 * worst


def settling_ns(columns, start, stop, tolerance, period=15.625e-9):
    """Time after start at which both integrator common modes, averaged over a clock period, stay
    within tolerance of vcm. The averaging removes the clock's own ripple."""
    time = columns["time"]
    if stop - start < 2 * period:
        raise MeasurementError("the start-up window is shorter than two clock periods")
    step = period / 64
    grid = np.arange(start, stop, step)
    width = int(round(period / step))
    kernel = np.ones(width) / width
    vcm = np.interp(grid, time, columns["v(vcm)"])
    last_outside = start
    for first, second in (OUTPUTS[:2], OUTPUTS[2:]):
        common = 0.5 * (np.interp(grid, time, columns[first]) + np.interp(grid, time, columns[second]))
        error = np.convolve(common - vcm, kernel, mode="valid")
        outside = np.nonzero(np.abs(error) > tolerance)[0]
        if len(outside):
            if outside[-1] == len(error) - 1:
                raise MeasurementError("an integrator common mode had not settled by the end of the window")
            # a period-long average ending at grid[index + width - 1]
            last_outside = max(last_outside, grid[outside[-1] + width])
    return 1e9 * (last_outside - start)
