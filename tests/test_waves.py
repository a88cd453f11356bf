from pathlib import Path

import numpy as np
import pytest

from luzds.bench import transient_cpu_seconds
from luzds.waves import MeasurementError, falling_edges, read_wrdata, rising_edges

CASES = Path(__file__).parent / "cases"


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_reads_columns_by_name(tmp_path):
    write(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4]])
    columns = read_wrdata(tmp_path / "w.txt", ["v(a)"])
    assert list(columns["v(b)"]) == [2, 4]


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(CASES / "no_such_file.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="unparsed line"):
        read_wrdata(CASES / "garbled_waves.txt")


def test_short_row_fails():
    with pytest.raises(MeasurementError, match="fields"):
        read_wrdata(CASES / "short_row_waves.txt")


def test_missing_vector_fails(tmp_path):
    write(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1], [1e-9, 3]])
    with pytest.raises(MeasurementError, match="missing vectors v\\(b\\)"):
        read_wrdata(tmp_path / "w.txt", ["v(b)"])


def test_header_required(tmp_path):
    write(tmp_path / "w.txt", ["0", "1"], [[1e-9, 3]])
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(tmp_path / "w.txt")


def test_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert list(rising_edges(time, signal, 0.5)) == [0.5, 3.25]
    assert list(falling_edges(time, signal, 0.5)) == [1.5]


def test_cpu_time_from_log():
    assert transient_cpu_seconds(CASES / "run_log_sample.txt") == 412.5
    with pytest.raises(MeasurementError, match="Transient analysis time"):
        transient_cpu_seconds(CASES / "run_log_no_time.txt")
    with pytest.raises(MeasurementError, match="missing"):
        transient_cpu_seconds(CASES / "no_such_log.txt")
