"""Flow figures from known reports."""

import json
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import flow  # noqa: E402

TIMING = """\
Startpoint: cmp_q (input port clocked by cal_clk)
            5.161   slack (MET)
worst_setup_ns -0.2375
worst_hold_ns 0.1329
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:level_i\\[0\\] net:clknet_0_cal_clk
\tbbox = (105.0200, 50.5000) - (105.2200, 50.6750) on Layer Metal2
violation type: Short
\tsrcs: net:VSS net:net50
\tbbox = (108.4400, 52.7750) - (108.5800, 53.0650) on Layer Metal2
violation type: Short
\tsrcs: net:_066_ net:net45
\tbbox = (102.1400, 62.0600) - (102.3400, 62.2600) on Layer Metal2
"""


def write_route_files(work, report, metrics):
    base = ("ihp-sg13g2", "cal_logic", "base")
    reports = work.joinpath("reports", *base)
    logs = work.joinpath("logs", *base)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    if metrics is not None:
        (logs / "5_2_route.json").write_text(metrics)


# Timing output
def test_timing_keeps_sign():
    assert flow.parse_timing(TIMING) == {"setup": -0.2375, "hold": 0.1329}


def test_timing_in_either_order():
    text = "worst_hold_ns -0.05\nworst_setup_ns 3.5\n"
    assert flow.parse_timing(text) == {"setup": 3.5, "hold": -0.05}


@pytest.mark.parametrize("text", [
    "",
    "worst_setup_ns 1.0\n",
    "worst_hold_ns 1.0\n",
    "worst_setup_ns 1.0\nworst_hold_ns abc\n",
    "worst_setup_ns 1.0\nworst_hold_ns nan\n",
    "worst_setup_ns 1e+30\nworst_hold_ns 0.2\n",
    "worst_setup_ns 1.0\nworst_hold_ns 0.2\nworst_hold_ns 0.3\n",
])
def test_timing_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


@pytest.mark.parametrize("slow_setup, fast_setup", [(1.5, 2.5), (2.5, 1.5)])
def test_rows_take_setup_from_slow_and_hold_from_fast(slow_setup, fast_setup):
    slow = {"setup": slow_setup, "hold": 0.7}
    fast = {"setup": fast_setup, "hold": -0.3}
    rows = dict(flow.figures(slow, fast, 4))
    assert rows == {"setup_slack_ns": f"{slow_setup:.3f}", "hold_slack_ns": "-0.300", "route_violations": "4"}


# Route violations
def test_drc_report_counts_violations():
    assert flow.count_drc_report(DRC_REPORT) == 3


def test_empty_drc_report_is_clean():
    assert flow.count_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc_report("srcs: net:VSS\nbbox = (1, 2) - (3, 4)\n")


def test_route_metrics_give_count():
    assert flow.parse_route_metrics(json.dumps({"detailedroute__route__drc_errors": 3})) == 3


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps({"detailedroute__route__wirelength": 100}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps([0]),
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)


def test_route_violations_agree(tmp_path):
    write_route_files(tmp_path, DRC_REPORT, json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(tmp_path) == 3


def test_route_violations_disagree_fails(tmp_path):
    write_route_files(tmp_path, "", json.dumps({"detailedroute__route__drc_errors": 3}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


@pytest.mark.parametrize("report, metrics", [
    (None, json.dumps({"detailedroute__route__drc_errors": 0})),
    ("", None),
])
def test_missing_route_file_fails(tmp_path, report, metrics):
    write_route_files(tmp_path, report, metrics)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


# Flow variables
def make_files(folder):
    names = ("slow.lib", "fast.lib", "rules")
    for name in names:
        (folder / name).write_text("")
    return [folder / name for name in names]


def test_flow_variables(tmp_path):
    slow, fast, rules = make_files(tmp_path)
    text = f"SLOW_LIB_FILES: {slow} \nFAST_LIB_FILES: {fast}\nRCX_RULES: {rules}\n"
    assert flow.parse_flow_variables(text) == {"SLOW_LIB_FILES": [str(slow)], "FAST_LIB_FILES": [str(fast)],
                                               "RCX_RULES": [str(rules)]}


@pytest.mark.parametrize("text", [
    "SLOW_LIB_FILES: {slow}\nRCX_RULES: {rules}\n",
    "SLOW_LIB_FILES: {slow}\nFAST_LIB_FILES: {slow}x\nRCX_RULES: {rules}\n",
    "SLOW_LIB_FILES: {slow}\nFAST_LIB_FILES: {fast}\nRCX_RULES:\n",
])
def test_missing_flow_variable_fails(tmp_path, text):
    slow, fast, rules = make_files(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.parse_flow_variables(text.format(slow=slow, fast=fast, rules=rules))


def test_wires_scale_up_at_slow_and_down_at_fast():
    assert flow.RC_SCALE["slow"] > 1 > flow.RC_SCALE["fast"]


# Parasitic annotation
def test_full_annotation_passes():
    flow.check_annotation("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")


@pytest.mark.parametrize("text", [
    "",
    "Found 0 unannotated drivers.\n",
    "Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n",
])
def test_missing_annotation_fails(text):
    with pytest.raises(flow.FlowError):
        flow.check_annotation(text)


# Whole script on a stand-in flow
@pytest.mark.parametrize("recipe", ["exit 2", "true"])
def test_failed_or_empty_flow_prints_no_figure(tmp_path, monkeypatch, capsys, recipe):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t@echo Running synth.tcl, stage 1_synth; {recipe}\nall:\n\t@{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    out = capsys.readouterr().out
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations"):
        assert f"{name} =" not in out


def test_work_folder_under_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.work_folder() == tmp_path / "flow"


def test_cores_at_most_two():
    assert 1 <= flow.core_count() <= 2
