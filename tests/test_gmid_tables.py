import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gmid_tables  # noqa: E402


def sweep_output(scale=1.0, sign=1.0):
    """ngspice lines of a device with ids = 10 uA, gm = 150 uS, gds = 1.5 uS, cgg = 2 fF at every step."""
    lines = ["Circuit: gm/ID sweep", "Doing analysis at TEMP = 27"]
    for vgs in gmid_tables.VGS_STEPS:
        lines.append(f"row {vgs} {sign * 10e-6 * scale} {150e-6} {1.5e-6} {-2e-15}")
    return "\n".join(lines) + "\n"


def test_known_device():
    rows = gmid_tables.parse_rows(sweep_output(), "tt", 0.5)
    corner, length, vgs, vds, id_ua, gm_id, gain, ft = rows[0]
    assert (corner, length, vgs, vds) == ("tt", 0.5, 0.1, 0.4)
    assert id_ua == pytest.approx(10.0)
    assert gm_id == pytest.approx(15.0)
    assert gain == pytest.approx(100.0)
    assert ft == pytest.approx(150e-6 / (2 * math.pi * 2e-15) / 1e9)


def test_doubled_current_halves_gm_over_id():
    assert gmid_tables.parse_rows(sweep_output(2.0), "tt", 0.5)[0][5] == pytest.approx(7.5)


def test_pmos_signs_are_folded():
    rows = gmid_tables.parse_rows(sweep_output(sign=-1.0), "slow_hot", 1.0)
    assert rows[-1][4] == pytest.approx(10.0) and rows[-1][5] == pytest.approx(15.0)


def test_missing_rows_fail():
    text = "\n".join(sweep_output().splitlines()[:-3])
    with pytest.raises(ValueError, match="rows for"):
        gmid_tables.parse_rows(text, "tt", 0.5)


def test_garbled_row_fails():
    text = sweep_output().replace("row 0.1 ", "row 0.1 x", 1)
    with pytest.raises(ValueError):
        gmid_tables.parse_rows(text, "tt", 0.5)


def test_short_row_fails():
    text = sweep_output().replace(" 1.5e-06 -2e-15", "", 1)
    with pytest.raises(ValueError, match="unparsed line"):
        gmid_tables.parse_rows(text, "tt", 0.5)


def test_zero_current_fails():
    text = sweep_output().replace("row 0.1 1e-05", "row 0.1 0", 1)
    with pytest.raises(ValueError, match="zero"):
        gmid_tables.parse_rows(text, "tt", 0.5)
