"""Offset figures on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import offset_bench  # noqa: E402
import offset_post  # noqa: E402
import start_state  # noqa: E402

VDD = 1.2
STROBE = 75e-9
PARK_FALL = 215e-9
SEARCH_STOP = 217e-9
RECEIVE_FALL = 1e-9
RECEIVE_STOP = 57e-9
PARK_RAILS = (1, 0, 0, 0, 1, 1, 1, 1)
CODES = {"ci0": 1, "ci1": 0, "ci2": 1, "ci3": 1, "ci4": 0, "ci5": 0, "ci6": 1,
         "cq0": 0, "cq1": 1, "cq2": 0, "cq3": 0, "cq4": 0, "cq5": 1, "cq6": 0}


def outputs(t, off_i, off_q, ripple=0.0):
    return {"v(out_ip)": 0.7 + off_i / 2 + ripple, "v(out_in)": 0.7 - off_i / 2,
            "v(out_qp)": 0.7 + off_q / 2 - ripple, "v(out_qn)": 0.7 - off_q / 2}


def make_search(before=(5e-3, -3e-3), parked=(1e-3, -2e-3), codes=CODES):
    """A parked search, each offset a step held over its interval."""
    t = np.linspace(0, SEARCH_STOP, 21701)
    ones = np.ones_like(t)
    table = {"time": t, "v(vdd)": VDD * ones, "v(park)": np.where(t < PARK_FALL, VDD, 0.0),
             "v(cmp_clk)": np.where((t > STROBE) & (t < STROBE + 10e-9), VDD, 0.0)}
    off_i = np.where(t < STROBE, before[0], parked[0])
    off_q = np.where(t < STROBE, before[1], parked[1])
    table.update(outputs(t, off_i, off_q))
    for code, bit in codes.items():
        # every code settles at its level well before park falls
        table[f"v({code})"] = np.where(t > 200e-9, bit * VDD, 0.5 * VDD)
    return table


def make_receive(parked=(1e-3, -2e-3), after=(4e-3, -7e-3), late=None, ripple=20e-3,
                 pulsing=("v(xdut.xcore.g0)", "v(xdut.xcore.g1)")):
    """A receive run from the parked state, with a reading and a confirming level."""
    late = after if late is None else late
    t = np.linspace(0, RECEIVE_STOP, 5701)
    ones = np.ones_like(t)
    # the late level starts between the reading and the confirming window
    switch = RECEIVE_FALL + 0.5e-9 * (offset_post.RECEIVE_NS[1] + offset_post.LATE_NS[0])
    off_i = np.select([t < RECEIVE_FALL, t < switch], [parked[0], after[0]], late[0])
    off_q = np.select([t < RECEIVE_FALL, t < switch], [parked[1], after[1]], late[1])

    # receive mode adds LO ripple at 1 GHz, which whole periods remove
    lo = np.where(t > RECEIVE_FALL, ripple * np.sin(2 * np.pi * 1e9 * (t - RECEIVE_FALL)), 0.0)
    table = {"time": t, "v(vdd)": VDD * ones, "v(park)": np.where(t < RECEIVE_FALL, VDD, 0.0)}
    table.update(outputs(t, off_i, off_q, lo))
    for k, gate in enumerate(offset_post.GATES):
        pulse = (np.sin(2 * np.pi * 1e9 * t - k * np.pi / 4) > 0.7) & (t > RECEIVE_FALL + 5e-9)
        table[gate] = np.where(pulse, VDD, 0.0) if gate in pulsing else 0.0 * ones
    return table


def make_log(park=1, vbn=0.454, rails=PARK_RAILS):
    """The start state as a deck echoes it into its log."""
    lines = ["Circuit: * offset", f"start_vdd_v = {VDD}", f"start_park_v = {park * VDD}",
             f"start_vbn_v = {vbn}", f"end_vbn_v = {vbn}"]
    lines += [f"start_rail{k} = {level * VDD:.4f}" for k, level in enumerate(rails)]
    return "\n".join(lines) + "\n"


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def test_known_search():
    result, codes, parked = offset_post.search_figures(make_search())
    assert result["offset_before_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["offset_parked_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["park_fall_ns"] == pytest.approx(215.0, abs=0.02)
    assert result["parked_points_per_ns"] == pytest.approx(100.0, rel=0.01)
    assert parked == pytest.approx([1e-3, -2e-3], abs=1e-6)
    assert codes == {f"code_{code[1:]}": bit for code, bit in CODES.items()}


def test_known_receive():
    result = offset_post.receive_figures(make_receive(), np.array([1e-3, -2e-3]))
    assert result["offset_repeat_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["offset_after_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["offset_late_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["offset_settle_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["receive_points_per_ns"] == pytest.approx(100.0, rel=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_codes_keep_their_names_in_both_orders(swap):
    codes = dict(CODES)
    if swap:
        codes = {name: 1 - bit for name, bit in codes.items()}
    _, bits, _ = offset_post.search_figures(make_search(codes=codes))
    assert bits["code_i0"] == codes["ci0"] and bits["code_q0"] == codes["cq0"]
    assert bits["code_i6"] == codes["ci6"] and bits["code_q5"] == codes["cq5"]


def test_code_between_levels_fails():
    table = make_search()
    table["v(cq3)"][-1] = 0.6
    with pytest.raises(offset_post.PostError, match="cq3 ends at 0.600 V"):
        offset_post.search_figures(table)


@pytest.mark.parametrize("after, worse", [((9e-3, -2e-3), 9.0), ((-2e-3, 9e-3), 9.0), ((-6e-3, 3e-3), 6.0)])
def test_worse_of_i_and_q_in_both_orders(after, worse):
    result = offset_post.receive_figures(make_receive(after=after), np.array([1e-3, -2e-3]))
    assert result["offset_after_mv"] == pytest.approx(worse, abs=0.01)


def test_late_window():
    result = offset_post.receive_figures(make_receive(after=(4e-3, 0.0), late=(4.3e-3, 0.0)), np.array([1e-3, -2e-3]))
    assert result["offset_after_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["offset_late_mv"] == pytest.approx(4.3, abs=0.01)
    assert result["offset_settle_mv"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("after, late, settle", [
    ((4e-3, -7e-3), (4.2e-3, -7.9e-3), 0.9),
    ((-7e-3, 4e-3), (-7.9e-3, 4.2e-3), 0.9),
    ((2e-3, -3e-3), (1.4e-3, -3.1e-3), 0.6),
    ((-3e-3, 2e-3), (-3.1e-3, 1.4e-3), 0.6),
])
def test_settle_takes_the_larger_move_in_both_orders(after, late, settle):
    print(f"checking the settling figure for {after} V then {late} V")
    result = offset_post.receive_figures(make_receive(after=after, late=late), np.array([1e-3, -2e-3]))
    assert result["offset_settle_mv"] == pytest.approx(settle, abs=0.01)


def test_settle_keeps_the_sign_of_each_output():
    # a sign change of the same size moves the output by twice its magnitude
    table = make_receive(after=(0.3e-3, 1e-3), late=(-0.3e-3, 1e-3))
    result = offset_post.receive_figures(table, np.array([1e-3, -2e-3]))
    assert result["offset_after_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["offset_late_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["offset_settle_mv"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("moved, repeat", [((1.4e-3, -2e-3), 0.4), ((1e-3, -2.7e-3), 0.7)])
def test_repeat_takes_the_larger_move(moved, repeat):
    result = offset_post.receive_figures(make_receive(parked=moved), np.array([1e-3, -2e-3]))
    assert result["offset_repeat_mv"] == pytest.approx(repeat, abs=0.01)


@pytest.mark.parametrize("moved", [(2.5e-3, -2e-3), (1e-3, -0.5e-3), (-1e-3, 2e-3)])
def test_receive_run_of_another_sample_fails(moved):
    print(f"checking a receive run that starts parked at {moved} V against (1 mV, -2 mV)")
    with pytest.raises(offset_post.PostError, match="away from the parked outputs"):
        offset_post.receive_figures(make_receive(parked=moved), np.array([1e-3, -2e-3]))


@pytest.mark.parametrize("pulsing", [("v(xdut.xcore.g0)",), ("v(xdut.xcore.g1)",), ()])
def test_dead_gate_fails(pulsing):
    with pytest.raises(offset_post.PostError, match="does not pulse"):
        offset_post.receive_figures(make_receive(pulsing=pulsing), np.array([1e-3, -2e-3]))


def test_park_glitch_before_strobe_fails():
    table = make_search()
    table["v(park)"] = np.where((table["time"] > 40e-9) & (table["time"] < 45e-9), 0.0, table["v(park)"])
    with pytest.raises(offset_post.PostError, match="not inside the parked interval"):
        offset_post.search_figures(table)


def test_strobe_after_park_fails():
    table = make_search()
    late = (table["time"] > PARK_FALL + 0.5e-9) & (table["time"] < PARK_FALL + 1e-9)
    table["v(cmp_clk)"] = np.where(late, VDD, table["v(cmp_clk)"])
    with pytest.raises(offset_post.PostError, match="after park falls"):
        offset_post.search_figures(table)


@pytest.mark.parametrize("make", [make_search, make_receive])
def test_park_low_at_start_fails(make):
    table = make()
    table["v(park)"] = np.where(table["time"] < 0.5e-9, 0.0, table["v(park)"])
    with pytest.raises(offset_post.PostError, match="park is low"):
        if make is make_search:
            offset_post.search_figures(table)
        else:
            offset_post.receive_figures(table, np.array([1e-3, -2e-3]))


@pytest.mark.parametrize("run_ns", [35.0, 44.0, 54.0])
def test_short_receive_run_fails(run_ns):
    print(f"checking a run that ends {run_ns:.0f} ns after park falls")
    table = make_receive()
    keep = table["time"] < RECEIVE_FALL + 1e-9 * run_ns
    with pytest.raises(offset_post.PostError, match="outside the run|pulse check"):
        offset_post.receive_figures({name: value[keep] for name, value in table.items()}, np.array([1e-3, -2e-3]))


def test_table_round_trip(tmp_path):
    write_table(tmp_path / "receive.txt", make_receive())
    table = offset_post.read_table(tmp_path / "receive.txt", offset_post.RECEIVE_COLUMNS, min_rows=100)
    result = offset_post.receive_figures(table, np.array([1e-3, -2e-3]))
    assert result["offset_after_mv"] == pytest.approx(7.0, abs=0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        offset_post.read_table(tmp_path / "search.txt", offset_post.SEARCH_COLUMNS)


@pytest.mark.parametrize("text", ["1 2 3\nnan nan\n", "", "1 2 3 4 5 6 7 8 9\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "receive.txt"
    path.write_text(" ".join(offset_post.RECEIVE_COLUMNS) + "\n" + text)
    with pytest.raises((offset_post.PostError, ValueError)):
        offset_post.read_table(path, offset_post.RECEIVE_COLUMNS, min_rows=100)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "search.txt"
    write_table(path, make_receive())
    with pytest.raises(offset_post.PostError, match="unexpected columns"):
        offset_post.read_table(path, offset_post.SEARCH_COLUMNS)


def test_nan_in_the_confirming_window_fails(tmp_path):
    print("checking a run with a value lost in the confirming window")
    table = make_receive()
    lost = np.argmax(table["time"] > RECEIVE_FALL + 1e-9 * offset_post.LATE_NS[0] + 1e-9)
    table["v(out_qn)"][lost] = np.nan
    write_table(tmp_path / "receive.txt", table)
    with pytest.raises(offset_post.PostError, match="not finite"):
        offset_post.read_table(tmp_path / "receive.txt", offset_post.RECEIVE_COLUMNS, min_rows=100)


def test_parked_start_passes():
    assert offset_bench.parked_start(make_log())["start_parked"] == 1


@pytest.mark.parametrize("log, reason", [
    (make_log(park=0, rails=(1, 1, 0, 0, 0, 0, 1, 1)), "does not start parked"),
    (make_log(vbn=0.1), "bias starts off"),
    (make_log(rails=(1, 1, 0, 0, 1, 1, 1, 1)), "stopped state"),
    (make_log().replace("start_rail3", "rail3"), "not printed"),
])
def test_bad_start_fails(log, reason):
    print(f"checking a start that must fail: {reason}")
    with pytest.raises((offset_post.PostError, start_state.StartError), match=reason):
        offset_bench.parked_start(log)


def test_repeat_reads_the_operating_point():
    print("checking that the kick after the first time point does not move the repeat figure")
    table = make_receive()
    kick = (table["time"] > 0.1e-9) & (table["time"] < RECEIVE_FALL)
    table["v(out_qp)"] = np.where(kick, table["v(out_qp)"] + 2e-3, table["v(out_qp)"])
    result = offset_post.receive_figures(table, np.array([1e-3, -2e-3]))
    assert result["offset_repeat_mv"] == pytest.approx(0.0, abs=0.01)
