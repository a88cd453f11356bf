"""Waveform files written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A bench output that cannot be measured."""


def read_wrdata(path, required=()):
    """Columns of a wrdata file by vector name, the first column as "time"."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line: {line[:80]!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    columns = {name: data[:, i] for i, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {', '.join(missing)}")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def thermometer_samples(columns, names, times, threshold):
    """Number of thermometer bits high at each sample time."""
    total = np.zeros(len(times))
    for name in names:
        total += np.interp(times, columns["time"], columns[name]) > threshold
    return total
