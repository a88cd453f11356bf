import numpy as np
import pytest

from luzds import trim
from luzds.waves import MeasurementError
from synthetic import TAU1, TS, VTRIM, bench_waves, write_log, write_waves

NAMES = ["time", "v(avdd)", "v(lrst1)", "v(lsearch)", "v(lmeasure)", "v(done)", "v(pass)"] + [
    f"v(lcode{k})" for k in range(4)]


def trim_waves(tau1=TAU1, code=9):
    """The trim bench's waveforms: integrator 1 on its own nodes, the code on lcode3 to lcode0."""
    columns = bench_waves(np.full(8, 3), tau1=tau1)
    waves = {name: columns[name] for name in NAMES}
    waves["v(x1p)"], waves["v(x1n)"] = columns["v(xdut.x1p)"], columns["v(xdut.x1n)"]
    for k in range(4):
        waves[f"v(lcode{k})"] = np.full_like(columns["time"], 1.2 * ((code >> k) & 1))
    return waves


def write_trim_log(path):
    write_log(path, 300.0, settings={"ts_ns": TS * 1e9, "vtrim_mv": VTRIM * 1e3, "tau1_ns": TAU1 * 1e9})


@pytest.mark.parametrize("scale, code", [(1.04, 9), (0.97, 6)])
def test_code_and_rc_error(tmp_path, scale, code):
    write_waves(tmp_path / "trim_waves.txt", trim_waves(scale * TAU1, code))
    write_trim_log(tmp_path / "run.log")
    figures = trim.measure(tmp_path / "trim_waves.txt", tmp_path / "run.log")
    assert figures["code"] == code
    assert figures["rc_error_pct"] == pytest.approx(100 * (scale - 1), abs=0.05)
    assert figures["cpu_s"] == 300.0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "trim_waves.txt").write_text("time v(avdd)\n0 1\n1e-9 1.2 garbage\n")
    write_trim_log(tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        trim.measure(tmp_path / "trim_waves.txt", tmp_path / "run.log")


def test_post_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == 1


def test_drift_deck_reads_its_includes_in(tmp_path):
    from luzds import trim_drift
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.inc").write_text("r1 a 0 1k\n")
    (tmp_path / "benches" / "top.sp").write_text("title\n.include $ROOT/benches/inner.inc\n"
                                                  ".include $PDK_ROOT/kit.spice\nv1 a 0 1\n.end\n")
    lines = trim_drift.flattened(tmp_path / "benches" / "top.sp", tmp_path)
    assert lines[1] == "r1 a 0 1k"
    assert lines[2].startswith(".include ") and lines[2].endswith("/kit.spice")
    assert lines[-1] == "v1 a 0 1" and ".end" not in lines


def test_drift_fails_without_its_inputs(monkeypatch, tmp_path):
    from luzds import trim_drift
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_drift.main() == 1
