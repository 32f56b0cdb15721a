"""Offset figures on synthetic waveforms with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import offset_post  # noqa: E402

VDD = 1.2
STROBE = 75e-9
PARK_FALL = 215e-9
STOP = 300e-9
PARK_RAILS = (1, 0, 0, 0, 1, 1, 1, 1)


def make_run(before=(5e-3, -3e-3), parked=(1e-3, -2e-3), after=(4e-3, -7e-3), late=None, ripple=20e-3,
             pulsing=("v(xdut.xcore.g0)", "v(xdut.xcore.g1)"), lo_start=PARK_FALL):
    """A parked search and a receive window, each offset a step held over its window."""
    late = after if late is None else late
    t = np.linspace(0, STOP, 30001)
    ones = np.ones_like(t)
    park = np.where(t < PARK_FALL, VDD, 0.0)
    cmp_clk = np.where((t > STROBE) & (t < STROBE + 10e-9), VDD, 0.0)
    # the late level starts between the reading and the confirming window
    switch = PARK_FALL + 0.5e-9 * (offset_post.RECEIVE_NS[1] + offset_post.LATE_NS[0])
    off_i = np.select([t < STROBE, t < PARK_FALL, t < switch], [before[0], parked[0], after[0]], late[0])
    off_q = np.select([t < STROBE, t < PARK_FALL, t < switch], [before[1], parked[1], after[1]], late[1])

    # receive mode adds LO ripple at 1 GHz, which whole periods remove
    lo = np.where(t > PARK_FALL, ripple * np.sin(2 * np.pi * 1e9 * (t - PARK_FALL)), 0.0)
    bench_lo = np.where(t > lo_start, 0.4 * np.sin(2 * np.pi * 4e9 * (t - lo_start)), 0.0)
    table = {"time": t, "v(vdd)": VDD * ones, "v(park)": park, "v(cmp_clk)": cmp_clk, "v(nlop)": bench_lo,
             "v(out_ip)": 0.7 + off_i / 2 + lo, "v(out_in)": 0.7 - off_i / 2,
             "v(out_qp)": 0.7 + off_q / 2 - lo, "v(out_qn)": 0.7 - off_q / 2}
    for k, gate in enumerate(("v(xdut.xcore.g0)", "v(xdut.xcore.g1)")):
        pulse = (np.sin(2 * np.pi * 1e9 * t - k * np.pi / 4) > 0.7) & (t > PARK_FALL + 5e-9)
        table[gate] = np.where(pulse, VDD, 0.0) if gate in pulsing else 0.0 * ones
    return table


def make_log(park=1, vbn=0.454, rails=PARK_RAILS):
    """The start state as the deck echoes it into run.log."""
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


def test_known_offsets():
    result = offset_post.figures(make_run())
    assert result["offset_before_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["offset_parked_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["offset_after_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["offset_late_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["offset_settle_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["park_fall_ns"] == pytest.approx(215.0, abs=0.02)
    assert result["parked_points_per_ns"] == pytest.approx(100.0, rel=0.01)
    assert result["receive_points_per_ns"] == pytest.approx(100.0, rel=0.01)


@pytest.mark.parametrize("after, worse", [((9e-3, -2e-3), 9.0), ((-2e-3, 9e-3), 9.0), ((-6e-3, 3e-3), 6.0)])
def test_worse_of_i_and_q_in_both_orders(after, worse):
    assert offset_post.figures(make_run(after=after))["offset_after_mv"] == pytest.approx(worse, abs=0.01)


def test_late_window():
    result = offset_post.figures(make_run(after=(4e-3, 0.0), late=(4.3e-3, 0.0)))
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
    result = offset_post.figures(make_run(after=after, late=late))
    assert result["offset_settle_mv"] == pytest.approx(settle, abs=0.01)


def test_settle_keeps_the_sign_of_each_output():
    # a sign change of the same size moves the output by twice its magnitude
    result = offset_post.figures(make_run(after=(0.3e-3, 1e-3), late=(-0.3e-3, 1e-3)))
    assert result["offset_after_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["offset_late_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["offset_settle_mv"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("pulsing", [("v(xdut.xcore.g0)",), ("v(xdut.xcore.g1)",), ()])
def test_dead_gate_fails(pulsing):
    with pytest.raises(offset_post.PostError, match="does not pulse"):
        offset_post.figures(make_run(pulsing=pulsing))


@pytest.mark.parametrize("lo_start", [PARK_FALL - 20e-9, PARK_FALL + 3e-9, STOP + 1e-9])
def test_lo_start_away_from_park_fall_fails(lo_start):
    print(f"checking an LO that starts at {1e9 * lo_start:.0f} ns against park falling at 215 ns")
    with pytest.raises(offset_post.PostError, match="LO"):
        offset_post.figures(make_run(lo_start=lo_start))


def test_park_glitch_before_strobe_fails():
    table = make_run()
    table["v(park)"] = np.where((table["time"] > 40e-9) & (table["time"] < 45e-9), 0.0, table["v(park)"])
    with pytest.raises(offset_post.PostError, match="not inside the parked interval"):
        offset_post.figures(table)


def test_strobe_after_park_fails():
    table = make_run()
    late = (table["time"] > PARK_FALL + 3e-9) & (table["time"] < PARK_FALL + 4e-9)
    table["v(cmp_clk)"] = np.where(late, VDD, table["v(cmp_clk)"])
    with pytest.raises(offset_post.PostError, match="after park falls"):
        offset_post.figures(table)


@pytest.mark.parametrize("run_ns", [35.0, 44.0, 54.0])
def test_short_run_fails(run_ns):
    print(f"checking a run that ends {run_ns:.0f} ns after park falls")
    table = make_run()
    keep = table["time"] < PARK_FALL + 1e-9 * run_ns
    with pytest.raises(offset_post.PostError, match="outside the run"):
        offset_post.figures({name: value[keep] for name, value in table.items()})


def test_park_low_at_start_fails():
    table = make_run()
    table["v(park)"] = np.where(table["time"] < 2e-9, 0.0, table["v(park)"])
    with pytest.raises(offset_post.PostError, match="park is low"):
        offset_post.figures(table)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPTS / "offset_post.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_script_prints_figures(tmp_path):
    print("running the script on a parked start and a known run")
    write_table(tmp_path / "offset.txt", make_run())
    (tmp_path / "run.log").write_text(make_log())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "offset_after_mv = 7.0" in done.stdout
    assert "offset_late_mv = 7.0" in done.stdout
    assert "offset_settle_mv = 0.0" in done.stdout
    assert "start_parked = 1" in done.stdout


@pytest.mark.parametrize("log, reason", [
    (make_log(park=0, rails=(1, 1, 0, 0, 0, 0, 1, 1)), "does not start parked"),
    (make_log(vbn=0.1), "bias starts off"),
    (make_log(rails=(1, 1, 0, 0, 1, 1, 1, 1)), "stopped state"),
    (make_log().replace("start_rail3", "rail3"), "not printed"),
])
def test_bad_start_fails(tmp_path, log, reason):
    print(f"running the script on a start that must fail: {reason}")
    write_table(tmp_path / "offset.txt", make_run())
    (tmp_path / "run.log").write_text(log)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert reason in done.stderr
    assert "offset_after_mv" not in done.stdout


def test_missing_log_fails(tmp_path):
    write_table(tmp_path / "offset.txt", make_run())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_after_mv" not in done.stdout
    assert "offset_settle_mv" not in done.stdout


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text(make_log())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_after_mv" not in done.stdout
    assert "offset_settle_mv" not in done.stdout


def test_garbled_table_fails(tmp_path):
    (tmp_path / "run.log").write_text(make_log())
    (tmp_path / "offset.txt").write_text(" ".join(offset_post.COLUMNS) + "\n1 2 3\nnan nan\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_after_mv" not in done.stdout
    assert "offset_settle_mv" not in done.stdout


def test_dead_gate_prints_no_figure(tmp_path):
    print("running the script on a run whose gate g1 never pulses")
    write_table(tmp_path / "offset.txt", make_run(pulsing=("v(xdut.xcore.g0)",)))
    (tmp_path / "run.log").write_text(make_log())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "does not pulse" in done.stdout
    assert "offset_after_mv" not in done.stdout


def test_nan_in_the_confirming_window_fails(tmp_path):
    print("running the script on a run with a value lost in the confirming window")
    table = make_run()
    lost = np.argmax(table["time"] > PARK_FALL + 1e-9 * offset_post.LATE_NS[0] + 1e-9)
    table["v(out_qn)"][lost] = np.nan
    write_table(tmp_path / "offset.txt", table)
    (tmp_path / "run.log").write_text(make_log())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_settle_mv" not in done.stdout
