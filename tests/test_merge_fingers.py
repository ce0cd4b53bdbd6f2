"""Finger merging of the extracted comparator"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import merge_fingers  # noqa: E402

NETLIST = """\
.subckt pair vdd vss a b out
X0 out a vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.2u w=1u l=1u pre_layout=0
X1 vss a out vss sg13_lv_nmos ad=0.5p pd=5.2u as=0.7p ps=7.4u w=1u l=1u pre_layout=0
X2 out b vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.2u w=1u l=2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.2u w=1u l=1u pre_layout=0
X4 out vss cap_cmim l=5.3u w=5.3u
Cw0 out vss 1.5e-15
.ends pair"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xm")]


def test_fingers_in_both_orientations_merge():
    print("two fingers of one device, the second drawn with drain and source swapped")
    lines, count, dropped = merge_fingers.merge(NETLIST.splitlines())
    merged = devices(lines)
    assert count == 2 and dropped == 1
    first = dict(p.split("=") for p in merged[0][6:])
    assert merged[0][1:5] == ["out", "a", "vss", "vss"]
    assert first["ng"] == "2" and first["w"] == "2u" and first["l"] == "1u"
    assert first["ad"] == "0.9p" and first["as"] == "0.8p"
    assert first["pd"] == "9.8u" and first["ps"] == "8.4u"


def test_other_length_stays_apart_and_passives_stay():
    print("a finger of another length, a MIM and a wire capacitor")
    lines, _, _ = merge_fingers.merge(NETLIST.splitlines())
    merged = devices(lines)
    assert dict(p.split("=") for p in merged[1][6:])["l"] == "2u"
    assert "X4 out vss cap_cmim l=5.3u w=5.3u" in lines
    assert "Cw0 out vss 1.5e-15" in lines
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")


def test_garbled_value_fails():
    print("a junction area that cannot be read")
    broken = NETLIST.replace("ad=0.5p", "ad=0.5q")
    with pytest.raises(ValueError):
        merge_fingers.merge(broken.splitlines())
