"""Finger merging on small extracted netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import merge_fingers  # noqa: E402

NETLIST = """* core, extracted
.subckt core rf g bb vdd vss
X0 rf g bb vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 bb g rf vss sg13_lv_nmos ad=3p pd=7u as=4p ps=8u w=5u l=0.13u pre_layout=0
X2 rf g bb vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u
+ w=5u l=0.13u pre_layout=0
X3 rf g bb vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.5u pre_layout=0
X4 rf vdd bb vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.13u pre_layout=0
X5 bb vss cap_cmim l=72u w=72u
C0 rf vss 9.3e-14
.ends core
"""


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {fields[0]: fields for fields in lines}


def parameter(fields, name):
    for field in fields:
        if field.startswith(name + "="):
            return merge_fingers.value(field.split("=", 1)[1])
    raise KeyError(name)


def test_parallel_fingers_merge():
    print("checking that three parallel fingers become one device")
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (5, 3)
    merged = devices(text)["X0"]
    assert parameter(merged, "w") == pytest.approx(15e-6)
    assert parameter(merged, "ng") == 3


def test_flipped_finger_swaps_areas():
    print("checking that a finger with drain and source swapped adds its areas to the right side")
    merged = devices(merge_fingers.merge(NETLIST)[0])["X0"]
    assert merged[1:5] == ["rf", "g", "bb", "vss"]
    assert parameter(merged, "ad") == pytest.approx(1e-12 + 4e-12 + 1e-12)
    assert parameter(merged, "as") == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert parameter(merged, "pd") == pytest.approx(5e-6 + 8e-6 + 5e-6)
    assert parameter(merged, "ps") == pytest.approx(6e-6 + 7e-6 + 6e-6)


def test_other_length_and_gate_stay_apart():
    print("checking that devices of another length or gate are not merged")
    merged = devices(merge_fingers.merge(NETLIST)[0])
    assert parameter(merged["X3"], "l") == pytest.approx(0.5e-6)
    assert parameter(merged["X3"], "w") == pytest.approx(5e-6)
    assert merged["X4"][2] == "vdd"


def test_capacitors_kept():
    print("checking that capacitors and MIM devices pass unchanged")
    text = merge_fingers.merge(NETLIST)[0]
    assert "X5 bb vss cap_cmim l=72u w=72u" in text
    assert "C0 rf vss 9.3e-14" in text
    assert text.rstrip().endswith(".ends core")


def test_values():
    print("checking SPICE numbers")
    assert merge_fingers.value("4.38486n") == pytest.approx(4.38486e-9)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    assert merge_fingers.value("0.13u") == pytest.approx(1.3e-7)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.value("abc")


def test_garbled_netlists():
    print("checking garbled netlists")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(".ends core", ""))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(" ad=1p pd=5u as=2p ps=6u w=5u l=0.5u", " l=0.5u"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("X4 rf vdd bb vss", "X4 rf vdd bb"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("+ w=1u\n")


def test_command(tmp_path):
    print("checking the command on a good, an empty and a missing netlist")
    source = tmp_path / "core.spice"
    target = tmp_path / "merged.spice"
    source.write_text(NETLIST)
    run = [sys.executable, str(SCRIPTS / "merge_fingers.py")]
    assert subprocess.run(run + [str(source), str(target)], capture_output=True).returncode == 0
    assert len(devices(target.read_text())) == 4
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core a b\nC0 a b 1f\n.ends core\n")
    assert subprocess.run(run + [str(empty), str(target)], capture_output=True).returncode != 0
    assert subprocess.run(run + [str(tmp_path / "none.spice"), str(target)], capture_output=True).returncode != 0
