import numpy as np
import pytest

from luzds import conversion
from luzds.waves import MeasurementError
from synthetic import bench_waves, write_log, write_waves

SETTLE = 128


def write_conversion_log(path, cpu_seconds=100.0):
    write_log(path, cpu_seconds, {"settle_cycles": SETTLE})


def modulator_codes(count, amplitude, periods):
    """Ideal second-order loop with a 3-bit quantizer, as a source of realistic codes."""
    first = second = 0.0
    codes = []
    for n in range(count):
        x = amplitude * np.sin(2 * np.pi * periods * n / 1024)
        v = int(np.clip(np.round(second + 3.5), 0, 7))
        y = v - 3.5
        first += x - y
        second += first - 2 * y
        codes.append(v)
    return np.array(codes)


def test_ideal_modulator_record(tmp_path):
    codes = modulator_codes(SETTLE + 1024, 0.7071 * 3.5, 5)
    write_waves(tmp_path / "conversion_waves.txt", bench_waves(codes))
    write_conversion_log(tmp_path / "run.log", 2100.0)
    figures = conversion.measure(tmp_path / "conversion_waves.txt", tmp_path / "run.log")
    assert figures["record_cycles"] == 1024
    # a second-order 3-bit loop at OSR 32 gives about 70 dB here
    assert 60 < figures["sndr_db"] < 85
    # 1.2 V x 2 mA + 1.2 V x 0.5 mA
    assert figures["power_mw"] == pytest.approx(3.0, rel=1e-6)


def test_power_is_not_doubled_or_halved(tmp_path):
    columns = bench_waves(np.full(600, 3))
    columns["i(vdvdd)"] = columns["i(vdvdd)"] * 0
    assert conversion.average_power_mw(columns, columns["time"][200], columns["time"][-1]) == pytest.approx(2.4)


@pytest.mark.parametrize("available, expected", [(1100, 1024), (1024, 1024), (700, 512), (512, 512)])
def test_record_length(available, expected):
    assert conversion.record_length(available) == expected


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="at least 512"):
        conversion.record_length(400)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "conversion_waves.txt").write_text("time v(avdd)\n0 1\nnan-ish garbage\n")
    write_conversion_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        conversion.measure(tmp_path / "conversion_waves.txt", tmp_path / "run.log")


def test_settling_cycles_stay_out_of_the_record(tmp_path):
    # the loop starts overloaded at code 7; counted, those cycles would ruin the spectrum
    codes = np.concatenate([np.full(SETTLE, 7), modulator_codes(1024, 0.7071 * 3.5, 5)])
    write_waves(tmp_path / "conversion_waves.txt", bench_waves(codes))
    write_conversion_log(tmp_path / "run.log")
    figures = conversion.measure(tmp_path / "conversion_waves.txt", tmp_path / "run.log")
    assert figures["record_cycles"] == 1024
    assert 60 < figures["sndr_db"] < 85


def test_missing_file_fails(tmp_path):
    write_conversion_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError, match="missing"):
        conversion.measure(tmp_path / "conversion_waves.txt", tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    write_waves(tmp_path / "conversion_waves.txt", bench_waves(modulator_codes(SETTLE + 512, 2.0, 5)))
    with pytest.raises(MeasurementError, match="log is missing"):
        conversion.measure(tmp_path / "conversion_waves.txt", tmp_path / "run.log")


def test_settle_count_missing_from_log_fails(tmp_path):
    write_waves(tmp_path / "conversion_waves.txt", bench_waves(modulator_codes(SETTLE + 512, 2.0, 5)))
    write_log(tmp_path / "run.log", settings={})
    with pytest.raises(MeasurementError, match="settle_cycles"):
        conversion.measure(tmp_path / "conversion_waves.txt", tmp_path / "run.log")
