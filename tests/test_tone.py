from pathlib import Path

import numpy as np
import pytest

from luzds import bench, tone
from luzds.waves import MeasurementError
from synthetic import TAU1, TAU2, TS, VC2, VDD, VTRIM, bench_waves, write_log, write_waves

CASES = Path(__file__).parent / "cases"


def sine_codes(count, amplitude_units, periods):
    return np.round(3.5 + amplitude_units * np.sin(2 * np.pi * periods * np.arange(count) / 128)).astype(int)


def test_level_of_a_known_tone(tmp_path):
    codes = np.full(160, 3)
    codes[-128:] = 3 + 2 * (np.sin(2 * np.pi * 2 * np.arange(128) / 128) > 0)
    # a square wave of +-1 unit around 3.5: fundamental 4/pi, level 20 log10(4/(pi 3.5))
    write_waves(tmp_path / "tone_waves.txt", bench_waves(codes))
    write_log(tmp_path / "run.log", 261.0)
    figures = tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")
    assert figures["level_dbfs"] == pytest.approx(20 * np.log10(4 / (np.pi * 3.5)), abs=0.05)
    assert figures["trim_code"] == 8


def test_halved_tone_is_six_db_lower(tmp_path):
    levels = []
    for amplitude in (3.0, 1.5):
        codes = 3.5 + amplitude * np.sin(2 * np.pi * 2 * np.arange(160) / 128)
        columns = bench_waves(np.zeros(160, dtype=int))
        edges = bench.conversion_edges(columns, 160, VDD / 2)
        levels.append(20 * np.log10(tone.one_bin_amplitude(codes[-128:] - 3.5, 2) / 3.5))
        assert len(edges) == 160
    assert levels[0] - levels[1] == pytest.approx(6.0206, abs=1e-3)


def test_codes_follow_the_thermometer():
    codes = np.arange(40) % 8
    columns = bench_waves(codes)
    edges = bench.conversion_edges(columns, 40, VDD / 2)
    assert list(bench.codes_at(columns, edges, VDD / 2) + 3.5) == list(codes)


def constant_outputs(columns, levels):
    return {name: np.full_like(columns["time"], level) for name, level in levels.items()}


@pytest.mark.parametrize("low_node, high_node", [("v(xdut.x1p)", "v(xdut.x2n)"), ("v(xdut.x2n)", "v(xdut.x1p)")])
def test_headroom_takes_the_worst_node_and_rail(low_node, high_node):
    base = bench_waves(np.full(40, 3))
    for low, high, expected in ((0.20, VDD - 0.30, 200.0), (0.30, VDD - 0.20, 200.0), (0.25, VDD - 0.18, 180.0)):
        outputs = constant_outputs(base, {low_node: low, high_node: high})
        columns = bench_waves(np.full(40, 3), outputs=outputs)
        assert bench.headroom_mv(columns, 200e-9, columns["time"][-1]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first_late", [True, False])
def test_startup_waits_for_the_later_common_mode(first_late):
    base = bench_waves(np.full(40, 3))
    time = base["time"]
    early = np.where(time < 150e-9, VDD / 2 + 0.1, VDD / 2)
    late = np.where(time < 300e-9, VDD / 2 - 0.1, VDD / 2)
    one, two = (late, early) if first_late else (early, late)
    outputs = {"v(xdut.x1p)": one, "v(xdut.x1n)": one, "v(xdut.x2p)": two, "v(xdut.x2n)": two}
    columns = bench_waves(np.full(40, 3), outputs=outputs)
    settled = bench.settling_ns(columns, 90e-9, 500e-9, 0.01)
    # the later step is at 300 ns; a period-long average of a 100 mV step falls under 10 mV 0.9 Ts later
    assert settled == pytest.approx(210.0 + 0.9 * TS * 1e9, abs=TS / 8 * 1e9)


def test_clock_ripple_is_averaged_out():
    base = bench_waves(np.full(40, 3))
    ripple = VDD / 2 + 0.03 * np.sin(2 * np.pi * base["time"] / TS)
    columns = bench_waves(np.full(40, 3), outputs={"v(xdut.x2p)": ripple, "v(xdut.x2n)": ripple})
    assert bench.settling_ns(columns, 90e-9, 500e-9, 0.01) == 0.0


def test_unsettled_common_mode_fails():
    base = bench_waves(np.full(40, 3))
    drifting = VDD / 2 + 0.1 * base["time"] / base["time"][-1] + 0.02
    columns = bench_waves(np.full(40, 3), outputs={"v(xdut.x1p)": drifting, "v(xdut.x1n)": drifting})
    with pytest.raises(MeasurementError, match="not settled"):
        bench.settling_ns(columns, 90e-9, base["time"][-1], 0.01)


def test_too_few_cycles_fails(tmp_path):
    write_waves(tmp_path / "tone_waves.txt", bench_waves(np.full(100, 3)))
    write_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError, match="clock edges"):
        tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")


def test_missing_waveform_file_fails(tmp_path):
    write_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError, match="missing"):
        tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")


def test_post_prints_figures_and_fails_without_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tone.main() == 1
    assert "waveform file is missing" in capsys.readouterr().err
    codes = np.full(160, 3)
    write_waves(tmp_path / "tone_waves.txt", bench_waves(codes))
    write_log(tmp_path / "run.log", 261.0)
    assert tone.main() == 0
    assert "headroom_mv = " in capsys.readouterr().out


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone.main() == 1


def test_tone_comes_from_the_last_128_cycles(tmp_path):
    # a full-scale start-up burst in the first 32 cycles must not reach the record
    codes = np.full(160, 3)
    codes[:32] = np.where(np.arange(32) % 2, 7, 0)
    codes[-128:] = 3 + 2 * (np.sin(2 * np.pi * 2 * np.arange(128) / 128) > 0)
    write_waves(tmp_path / "tone_waves.txt", bench_waves(codes))
    write_log(tmp_path / "run.log")
    figures = tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")
    assert figures["level_dbfs"] == pytest.approx(20 * np.log10(4 / (np.pi * 3.5)), abs=0.05)


@pytest.mark.parametrize("scale1, scale2", [(1.05, 0.96), (0.96, 1.05)])
def test_rc_errors_of_both_integrators(tmp_path, scale1, scale2):
    write_waves(tmp_path / "tone_waves.txt", bench_waves(np.full(160, 3), tau1=scale1 * TAU1, tau2=scale2 * TAU2))
    write_log(tmp_path / "run.log")
    figures = tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")
    assert figures["rc_error_pct"] == pytest.approx(100 * (scale1 - 1), abs=0.05)
    assert figures["rc2_error_pct"] == pytest.approx(100 * (scale2 - 1), abs=0.05)
    assert figures["trim_pass"] == 1.0


def test_rc_error_reads_the_trim_input_from_the_log(tmp_path):
    # the same ramp under half the drive is twice as fast an integrator: -50 %
    write_waves(tmp_path / "tone_waves.txt", bench_waves(np.full(160, 3)))
    write_log(tmp_path / "run.log", settings={"ts_ns": TS * 1e9, "vtrim_mv": VTRIM * 1e3 / 2, "vc2_mv": VC2 * 1e3,
                                              "tau1_ns": TAU1 * 1e9, "tau2_ns": TAU2 * 1e9})
    assert tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")["rc_error_pct"] == pytest.approx(-50, abs=0.1)


def swap_integrator_outputs(columns):
    columns["v(xdut.x1p)"], columns["v(xdut.x1n)"] = columns["v(xdut.x1n)"], columns["v(xdut.x1p)"]


def never_done(columns):
    columns["v(done)"] = np.zeros_like(columns["time"])


def no_verify_step(columns):
    columns["v(lmeasure)"] = columns["v(lsearch)"]


@pytest.mark.parametrize("damage, message", [(swap_integrator_outputs, "did not rise"),
                                             (never_done, "had not finished"),
                                             (no_verify_step, "verify steps")])
def test_broken_trim_waveforms_fail(tmp_path, damage, message):
    columns = bench_waves(np.full(160, 3))
    damage(columns)
    write_waves(tmp_path / "tone_waves.txt", columns)
    write_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError, match=message):
        tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")


def test_unprinted_setting_fails(tmp_path):
    write_waves(tmp_path / "tone_waves.txt", bench_waves(np.full(160, 3)))
    write_log(tmp_path / "run.log", settings={"ts_ns": TS * 1e9})
    with pytest.raises(MeasurementError, match="did not print vtrim_mv"):
        tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")


def test_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "tone_waves.txt").write_text((CASES / "garbled_waves.txt").read_text())
    write_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError, match="unparsed line"):
        tone.measure(tmp_path / "tone_waves.txt", tmp_path / "run.log")
