"""Logic testbench script: figure parsing and run failures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic_bench  # noqa: E402

SEARCH_LOG = """search test: codes, strobes, park and cal_done against the offset path model
case 1, zero
  I offset     0.00 mV, comparator   0.00 mV: code 1_000000, level 63, residual   -1.50 mV
FAIL at 312.0 ns: park 0 with cal_done 0
FAIL at 734.0 ns: Q level 12, expected 13 to 13
FAIL at 734.0 ns: Q residual -4.50 mV outside one LSB plus the comparator offset
63 cases run
failures = 3
benches/cal_logic_tb.sv:329: $finish called at 21400000 (1ps)
"""

RESET_LOG = """reset test: outputs checked for X and Z from reset through two searches
unknown code_i at 3.0 ns
unknown code_q at 3.0 ns
start 1
start 2
reset_unknowns = 2
"""


def test_counts_from_known_logs():
    print("known logs give their counts")
    assert logic_bench.figure(SEARCH_LOG, "failures") == 3
    assert logic_bench.figure(RESET_LOG, "reset_unknowns") == 2
    assert logic_bench.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_names_do_not_cross():
    print("one figure's name never reads the other's line")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(RESET_LOG, "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("old_failures = 0\n", "failures")


def test_missing_line_fails():
    print("a log without the figure line fails")
    with pytest.raises(logic_bench.BenchError, match="no 'failures ='"):
        logic_bench.figure(SEARCH_LOG.replace("failures = 3\n", ""), "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = three", "failures = -1", "failures = 2.5",
                                  "failures = 3 of 60", "failures = x"])
def test_garbled_line_fails(line):
    print(f"garbled line {line!r} fails")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(SEARCH_LOG.replace("failures = 3", line), "failures")


def test_repeated_line_fails():
    print("two figure lines in one log fail, in both orders")
    for text in ("failures = 0\nfailures = 4\n", "failures = 4\nfailures = 0\n"):
        with pytest.raises(logic_bench.BenchError, match="2 'failures ='"):
            logic_bench.figure(text, "failures")


def test_failed_run_fails(tmp_path):
    print("a run that exits non-zero fails even after printing a figure")
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"]
    with pytest.raises(logic_bench.BenchError, match="exit code 1"):
        logic_bench.run(command, tmp_path / "run.log")
    assert "failures = 0" in (tmp_path / "run.log").read_text()


def test_run_echoes_progress_without_figures(tmp_path, capsys):
    print("a good run returns its log and echoes all but the figure line")
    command = [sys.executable, "-c", "print('case 1, zero'); print('failures = 0')"]
    text = logic_bench.run(command, tmp_path / "run.log")
    assert logic_bench.figure(text, "failures") == 0
    echoed = capsys.readouterr().out
    assert "case 1, zero" in echoed
    assert "failures" not in echoed


def test_broken_source_fails_the_build(tmp_path):
    print("a source that does not compile fails the build")
    source = tmp_path / "broken.sv"
    source.write_text("module cal_logic_tb;\n  logic a\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.build([source], tmp_path / "build" / "broken.vvp")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build([tmp_path / "missing.sv"], tmp_path / "build" / "missing.vvp")
