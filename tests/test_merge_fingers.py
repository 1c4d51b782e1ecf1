"""Tests of the finger merge of extracted netlists."""
import pytest

import merge_fingers

NETLIST = """* cell, extracted by Magic
.subckt cell a b y vdd vss
X0 y a vss vss sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.45u pre_layout=0
X1 vss a y vss sg13_hv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.45u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=0.2p pd=2u as=9n ps=1m w=1u l=0.45u pre_layout=0
X3 y b vss vss sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.45u pre_layout=0
X4 y a vss vss sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=2u pre_layout=0
C0 y vss 1.5e-15
.ends cell
"""


def merged(tmp_path, text=NETLIST):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    merge_fingers.main(source, target)
    return target.read_text().splitlines()


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device(tmp_path):
    lines = devices(merged(tmp_path))
    fingers = [line for line in lines if " a " in line and "l=0.45u" in line]
    assert len(fingers) == 1
    assert "w=2e-06" in fingers[0] and "ng=2" in fingers[0]


def test_areas_follow_the_drain_of_a_flipped_finger(tmp_path):
    finger = [line for line in devices(merged(tmp_path)) if " a " in line and "l=0.45u" in line][0]
    drain, source = finger.split()[1], finger.split()[3]
    areas = {drain: finger.split("ad=")[1].split()[0], source: finger.split("as=")[1].split()[0]}
    # node y has the drain of X0 and the source of X1, 0.2 and 0.4 um2
    assert areas == {"y": "6e-13", "vss": "4e-13"}


def test_other_gates_and_lengths_stay_apart(tmp_path):
    lines = devices(merged(tmp_path))
    assert len(lines) == 3


def test_shorted_dummy_dropped_and_capacitance_kept(tmp_path):
    lines = merged(tmp_path)
    assert not any("9n" in line or "as=9e-09" in line for line in lines)
    assert "C0 y vss 1.5e-15" in lines


def test_unparsed_line_fails(tmp_path):
    with pytest.raises(SystemExit, match="unparsed"):
        merged(tmp_path, NETLIST.replace("C0 y vss", "L0 y vss"))


def test_unreadable_value_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        merged(tmp_path, NETLIST.replace("w=1u l=2u", "w=1q l=2u"))
