"""Offset spread of the two core views, on made-up run folders."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import offset_views  # noqa: E402


def runs(folder, values, text="offset_parked_mv = 1.2\noffset_after_mv = {}\noffset_settle_mv = 0.3\n"):
    for k, value in enumerate(values, 1):
        run = folder / "spec" / "offset" / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text.format(value))
    return folder


def test_rms_known_answer(tmp_path):
    print("checking the rms of 3 and 4 mV samples and the 20% window in both orders")
    merged = offset_views.read_offsets(runs(tmp_path / "a", [3.0, 4.0]))
    assert merged == {1: 3.0, 2: 4.0}
    a, b, agree = offset_views.compare(merged, {1: 3.0, 2: 4.0})
    assert a == pytest.approx((12.5) ** 0.5) and agree
    # 1.25 times apart misses either way round, 1.1 times holds either way round
    assert not offset_views.compare({1: 5.0}, {1: 4.0})[2]
    assert not offset_views.compare({1: 4.0}, {1: 5.0})[2]
    assert offset_views.compare({1: 4.4}, {1: 4.0})[2]
    assert offset_views.compare({1: 4.0}, {1: 4.4})[2]


def test_missing_or_garbled_runs_fail(tmp_path):
    print("checking that a missing log, a garbled or repeated figure and unequal sample sets fail")
    with pytest.raises(offset_views.ViewsError):
        offset_views.read_offsets(tmp_path / "none")
    for name, text in (("garbled", "offset_after_mv = abc\n"), ("twice", "offset_after_mv = {0}\noffset_after_mv = {0}\n"),
                       ("absent", "offset_parked_mv = {}\n"), ("negative", "offset_after_mv = -{}\n")):
        with pytest.raises(offset_views.ViewsError):
            offset_views.read_offsets(runs(tmp_path / name, [2.0], text))
    folder = runs(tmp_path / "nolog", [2.0, 3.0])
    (folder / "spec" / "offset" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(offset_views.ViewsError):
        offset_views.read_offsets(folder)
    with pytest.raises(offset_views.ViewsError):
        offset_views.compare({1: 2.0, 2: 3.0}, {1: 2.0})


def test_command_exit_codes(tmp_path):
    print("checking the command's exit: 0 when the views agree, 1 when they differ, 2 when a run is missing")
    a = runs(tmp_path / "a", [3.0, 4.0])
    b = runs(tmp_path / "b", [3.5, 3.8])
    c = runs(tmp_path / "c", [8.0, 9.0])
    command = [sys.executable, str(SCRIPTS / "offset_views.py")]
    assert subprocess.run(command + [str(a), str(b)], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(a), str(c)], capture_output=True).returncode == 1
    assert subprocess.run(command + [str(a), str(tmp_path / "none")], capture_output=True).returncode == 2
