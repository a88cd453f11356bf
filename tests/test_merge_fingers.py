import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

BROKEN = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=12u as=1p pd=4u w=10u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=0.5u pre_layout=0
X3 a b cap_cmim l=3.87u w=3.87u
X4 a b cap_cmim l=3.87u w=3.87u
X5 b a cap_cmim l=3.87u w=3.87u
X6 a b rppd l=10u w=1u b=0
Cw0 a vss 1e-15
.ends cell
"""
NETLIST = BROKEN.replace("as=1p pd=4u w=10u", "as=1p ps=4u w=10u")


def merged(text):
    return merge_fingers.merge(text.splitlines())


def test_fingers_on_the_same_nets_become_one_device():
    lines = merged(NETLIST)
    devices = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(devices) == 2
    first = devices[0].split()
    assert first[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    fields = dict(word.split("=") for word in first[6:])
    assert float(fields["w"]) == pytest.approx(20e-6) and fields["ng"] == "2"
    # net a: 1p as the first finger's drain and 1p as the second's source; net b: 2p and 3p
    assert float(fields["ad"]) == pytest.approx(2e-12) and float(fields["as"]) == pytest.approx(5e-12)
    assert float(fields["pd"]) == pytest.approx(8e-6) and float(fields["ps"]) == pytest.approx(20e-6)
    assert "l=0.5u" in devices[1] and "ng=1" in devices[1]


def test_mim_units_stay_as_drawn():
    lines = merged(NETLIST)
    assert [line for line in lines if "cap_cmim" in line] == [line for line in NETLIST.splitlines() if "cap_cmim" in line]


def test_other_lines_stay_and_devices_sit_inside_the_cell():
    lines = merged(NETLIST)
    assert "X6 a b rppd l=10u w=1u b=0" in lines and "Cw0 a vss 1e-15" in lines
    assert lines[-1] == ".ends cell"


def test_missing_perimeter_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no ps"):
        merged(BROKEN)


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError, match="unparsed value"):
        merged(NETLIST.replace("ad=1p pd=4u as=2p ps=8u w=10u l=1u", "ad=1x pd=4u as=2p ps=8u w=10u l=1u", 1))


def test_netlist_without_ends_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no .ends"):
        merged(NETLIST.replace(".ends cell\n", ""))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
