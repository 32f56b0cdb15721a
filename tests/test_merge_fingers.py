"""Finger merging on small extracted netlists with known answers."""

import os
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


def exact(number):
    return pytest.approx(number, rel=1e-6, abs=0)


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {fields[0]: fields for fields in lines}


def parameter(fields, name):
    for field in fields:
        if field.startswith(name + "="):
            return merge_fingers.value(field.split("=", 1)[1])
    raise KeyError(name)


def total(fields, name):
    return parameter(fields, name) * parameter(fields, "m")


def test_parallel_fingers_merge():
    print("checking that three parallel fingers become one finger with m=3")
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (5, 3)
    merged = devices(text)["X0"]
    assert parameter(merged, "w") == exact(5e-6)
    assert parameter(merged, "m") == 3
    assert total(merged, "w") == exact(15e-6)
    assert not any(field.startswith("ng=") for field in merged)


def test_flipped_finger_swaps_areas():
    print("checking that a finger with drain and source swapped adds its areas to the right side")
    merged = devices(merge_fingers.merge(NETLIST)[0])["X0"]
    assert merged[1:5] == ["rf", "g", "bb", "vss"]
    assert total(merged, "ad") == exact(1e-12 + 4e-12 + 1e-12)
    assert total(merged, "as") == exact(2e-12 + 3e-12 + 2e-12)
    assert total(merged, "pd") == exact(5e-6 + 8e-6 + 5e-6)
    assert total(merged, "ps") == exact(6e-6 + 7e-6 + 6e-6)


def test_other_length_and_gate_stay_apart():
    print("checking that devices of another length or gate are not merged")
    merged = devices(merge_fingers.merge(NETLIST)[0])
    assert parameter(merged["X3"], "l") == exact(0.5e-6)
    assert parameter(merged["X3"], "w") == exact(5e-6)
    assert merged["X4"][2] == "vdd"


def test_capacitors_kept():
    print("checking that capacitors and MIM devices pass unchanged")
    text = merge_fingers.merge(NETLIST)[0]
    assert "X5 bb vss cap_cmim l=72u w=72u" in text
    assert "C0 rf vss 9.3e-14" in text
    assert text.rstrip().endswith(".ends core")


def test_values():
    print("checking SPICE numbers")
    assert merge_fingers.value("4.38486n") == exact(4.38486e-9)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    assert merge_fingers.value("0.13u") == exact(1.3e-7)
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


CASE = Path(__file__).resolve().parent / "cases" / "switch_fingers.spice"


def test_switch_case_known_answer():
    print("checking the merged switch of the extracted case against its hand sums")
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (7, 3)
    switch = devices(text)["X0"]
    assert switch[1:6] == ["rf", "g", "bb", "vss", "sg13_lv_nmos"]
    assert parameter(switch, "m") == 4
    assert parameter(switch, "w") == exact(5e-6)
    assert total(switch, "ad") == exact(4.55e-12)
    assert total(switch, "as") == exact(5.30e-12)
    assert total(switch, "pd") == exact(26.82e-6)
    assert total(switch, "ps") == exact(32.12e-6)


def test_capacitor_fingers_keep_their_kit_branch():
    print("checking that fingers without areas and the one with the net's area stay apart")
    merged = devices(merge_fingers.merge(CASE.read_text())[0])
    assert parameter(merged["X4"], "m") == 2
    assert parameter(merged["X4"], "as") == 0
    assert parameter(merged["X6"], "m") == 1
    assert parameter(merged["X6"], "as") == exact(4.47117e-9)


def test_other_width_and_short_edge_stay_apart():
    print("checking that fingers of another width, and a finger whose edge the kit would clip, are not merged")
    netlist = NETLIST.replace("X2 rf g bb vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u\n+ w=5u",
                              "X2 rf g bb vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u\n+ w=4u")
    text, before, after = merge_fingers.merge(netlist)
    assert (before, after) == (5, 4)
    assert parameter(devices(text)["X2"], "w") == exact(4e-6)
    netlist = NETLIST.replace("X1 bb g rf vss sg13_lv_nmos ad=3p pd=7u", "X1 bb g rf vss sg13_lv_nmos ad=3p pd=0.5u")
    text, before, after = merge_fingers.merge(netlist)
    assert (before, after) == (5, 4)
    assert parameter(devices(text)["X1"], "pd") == exact(0.5e-6)
    assert parameter(devices(text)["X0"], "m") == 2


def test_rf_mode_on_capacitors_and_long_devices():
    print("checking rfmode=1 on the MOS capacitors and long devices, and nowhere else")
    text = merge_fingers.with_rf_mode(CASE.read_text())
    flagged = {name for name, fields in devices(text).items() if "rfmode=1" in fields}
    assert flagged == {"X4", "X5", "X6"}
    long_device = NETLIST.replace("l=0.5u", "l=2u")
    assert "rfmode=1" in devices(merge_fingers.with_rf_mode(long_device))["X3"]
    assert "rfmode=1" not in devices(merge_fingers.with_rf_mode(long_device))["X0"]


def test_renamed():
    print("checking the renamed subcircuit, and that two subcircuits fail")
    text = merge_fingers.renamed(CASE.read_text(), "core_fingers")
    assert ".subckt core_fingers rf g bb vdd vss" in text
    assert text.rstrip().endswith(".ends core_fingers")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.renamed(CASE.read_text() * 2, "core_fingers")


def test_apart_command(tmp_path):
    print("checking the per-finger command keeps every finger and sets rfmode")
    target = tmp_path / "fingers.spice"
    run = [sys.executable, str(SCRIPTS / "merge_fingers.py"), "--apart", "--name", "core_fingers"]
    assert subprocess.run(run + [str(CASE), str(target)], capture_output=True).returncode == 0
    fingers = devices(target.read_text())
    assert len(fingers) == 7
    assert sum("rfmode=1" in fields for fields in fingers.values()) == 3
    assert ".subckt core_fingers" in target.read_text()


RF_DECK = """* rf capacitance of the switch case
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
{cores}
vsup vdd 0 1.2
{instances}
.control
set num_threads=1
ac lin 1 1g 1g
{prints}
.endc
.end
"""


def rf_capacitance(tmp_path, netlists):
    """Capacitance at rf of each netlist at 1 GHz, switch off, bb at 0.2 V, in ngspice."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi / 'psp103.osdi'}\nosdi {osdi / 'psp103_nqs.osdi'}\n")
    cores, instances, prints = [], [], []
    for index, text in enumerate(netlists):
        cores.append(merge_fingers.renamed(text, f"core{index}"))
        instances.append(f"x{index} rf{index} 0 bb vdd 0 core{index}\nv{index} rf{index} 0 0.2 ac 1")
        prints.append(f"let c{index} = imag(-i(v{index}))/(2*pi*1e9)\necho \"c{index} = $&c{index}\"")
    instances.append("vbb bb 0 0.2")
    deck = tmp_path / "rf.sp"
    deck.write_text(RF_DECK.format(pdk=pdk, cores="\n".join(cores), instances="\n".join(instances),
                                   prints="\n".join(prints)))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].startswith("c") and fields[1] == "=":
            values[fields[0]] = float(fields[2])
    assert len(values) == len(netlists), run.stdout
    return [values[f"c{index}"] for index in range(len(netlists))]


def test_merged_switch_keeps_fringe_in_ngspice(tmp_path):
    print("checking in ngspice that the merged switch has the rf capacitance of its fingers")
    apart = CASE.read_text()
    merged = merge_fingers.merge(apart)[0]
    switch = devices(merged)["X0"]
    lumped_line = " ".join(switch[:6] + ["w=20u", "l=0.13u", "pre_layout=0", "ng=4"]
                           + [f"{name}={total(switch, name):.6g}" for name in ("as", "ad", "ps", "pd")])
    lumped = merged.replace(" ".join(switch), lumped_line)
    assert lumped != merged
    fingers, merged_c, lumped_c = rf_capacitance(tmp_path, [apart, merged, lumped])
    print(f"rf capacitance: fingers {fingers * 1e15:.3f} fF, merged {merged_c * 1e15:.3f} fF, "
          f"one ng=4 device {lumped_c * 1e15:.3f} fF")
    assert merged_c == pytest.approx(fingers, rel=1e-4, abs=0)
    # The kit divides the outer fringe (2e-16 F a um of width) by ng, so one ng=4 device loses 3/4 of it.
    assert fingers - lumped_c == pytest.approx(2e-16 * 20 * 0.75, rel=0.1, abs=0)
