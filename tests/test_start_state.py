"""Start-state check on known logs."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import start_state  # noqa: E402


def log(vbn=0.45, vbn_end=0.452, vdd=1.2, rails=(1, 1, 0, 0, 0, 0, 1, 1), park=0):
    """A run log with the lines the channel decks echo."""
    lines = ["Circuit: * channel", f"start_vdd_v = {vdd}", f"start_vbn_v = {vbn}", f"end_vbn_v = {vbn_end}"]
    lines += [f"start_park_v = {park * vdd}"]
    lines += [f"start_rail{k} = {level * vdd:.4f}" for k, level in enumerate(rails)]
    return "\n".join(lines + ["s11 = 1"]) + "\n"


def test_legal_start():
    print("checking a run that starts biased in a legal ring state")
    result = start_state.check(log())
    assert result["start_vbn_v"] == pytest.approx(0.45)
    assert result["start_ring"] == 0b1100


def test_every_ring_state():
    print("checking the eight states of the ring")
    states = ["1000", "1100", "1110", "1111", "0111", "0011", "0001", "0000"]
    for state in states:
        first = [int(bit) for bit in state]
        rails = first + [1 - bit for bit in first]
        assert start_state.check(log(rails=rails))["start_ring"] == int(state, 2)


def test_parked_start():
    print("checking a run that starts parked in the stopped ring state")
    result = start_state.check(log(park=1, rails=(1, 0, 0, 0, 1, 1, 1, 1)))
    assert result["start_parked"] == 1
    assert result["start_ring"] == 0b1000


def test_parked_start_wrong_state():
    print("checking a parked start in a running ring state, and a running start in the parked state")
    with pytest.raises(start_state.StartError, match="stopped state"):
        start_state.check(log(park=1))
    with pytest.raises(start_state.StartError, match="start equal"):
        start_state.check(log(park=0, rails=(1, 0, 0, 0, 1, 1, 1, 1)))
    with pytest.raises(start_state.StartError, match="stopped state"):
        start_state.check(log(park=1, rails=(1, 1, 0, 0, 1, 1, 1, 1)))


def test_park_between_levels():
    print("checking a park level between the logic levels")
    with pytest.raises(start_state.StartError, match="park starts"):
        start_state.check(log(park=0.5))


def test_bias_off():
    print("checking a run whose bias starts in its zero-current state")
    with pytest.raises(start_state.StartError, match="bias starts off"):
        start_state.check(log(vbn=0.1, vbn_end=0.1))


def test_bias_moves():
    print("checking a bias that starts low and settles later")
    with pytest.raises(start_state.StartError, match="ends at"):
        start_state.check(log(vbn=0.35, vbn_end=0.45))
    with pytest.raises(start_state.StartError, match="ends at"):
        start_state.check(log(vbn=0.45, vbn_end=0.35))


def test_rail_between_levels():
    print("checking a latch left at mid-rail")
    with pytest.raises(start_state.StartError, match="between the logic levels"):
        start_state.check(log(rails=(1, 1, 0.5, 0, 0, 0, 0.5, 1)))


def test_latch_rails_equal():
    print("checking a latch whose two rails start equal")
    with pytest.raises(start_state.StartError, match="start equal"):
        start_state.check(log(rails=(1, 1, 0, 0, 1, 0, 1, 1)))


def test_state_the_ring_never_holds():
    print("checking a pattern outside the Johnson sequence")
    with pytest.raises(start_state.StartError, match="never holds"):
        start_state.check(log(rails=(1, 0, 1, 0, 0, 1, 0, 1)))


def test_missing_line():
    print("checking a log without the start state")
    text = "\n".join(line for line in log().splitlines() if not line.startswith("start_rail3"))
    with pytest.raises(start_state.StartError, match="start_rail3"):
        start_state.check(text)


def test_garbled_value():
    print("checking a start value that is not a number")
    with pytest.raises(start_state.StartError, match="not a number"):
        start_state.check(log().replace("start_vbn_v = 0.45", "start_vbn_v = nan0.4x"))


def test_printed_twice():
    print("checking a value printed twice")
    with pytest.raises(start_state.StartError, match="twice"):
        start_state.check(log() + "start_vbn_v = 0.45\n")


def test_command_fails_on_bad_start(tmp_path):
    print("checking that the command exits non-zero on a bad start")
    good = tmp_path / "good.log"
    bad = tmp_path / "bad.log"
    good.write_text(log())
    bad.write_text(log(vbn=0.05, vbn_end=0.05))
    run = [sys.executable, str(SCRIPTS / "start_state.py")]
    assert subprocess.run(run + [str(good)], capture_output=True).returncode == 0
    assert subprocess.run(run + [str(bad)], capture_output=True).returncode != 0
    assert subprocess.run(run + [str(tmp_path / "none.log")], capture_output=True).returncode != 0
