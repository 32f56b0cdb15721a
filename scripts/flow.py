#!/usr/bin/env python3
"""Calibration logic through the stock flow."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cal_logic.sdc"
TIMING_TCL = ROOT / "flow" / "final_timing.tcl"
DESIGN = "cal_logic"
PLATFORM = "ihp-sg13g2"
MAX_CORES = 2
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
FLOW_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES")

# Wire resistance and capacitance against the nominal rules, about as far as sign-off's RC corners
RC_SCALE = {"slow": 1.11, "fast": 0.89}


class FlowError(Exception):
    pass


def work_folder():
    """Outside the tracked files: under $SIGNOFF_DIR when signoff runs, else build/flow."""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def core_count():
    return max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's Makefile")
    return Path(home)


def make_command(work, cores, *targets):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def flow_environment():
    # Point TMPDIR at /tmp, because yosys-abc hangs on a long TMPDIR when TERM is unset or dumb
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    return env


def run_flow(work, cores):
    """Run the whole flow from a clean work folder, printing each stage."""
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    for path in [*work.glob("6_final_*.spef"), *work.glob("timing_*.log")]:
        path.unlink()
    log_path = work / "flow.log"
    print(f"flow: {DESIGN} on {PLATFORM}, {cores} cores, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(work, cores), cwd=work, env=flow_environment(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = STAGE.match(line)
            if match:
                print(f"flow: stage {match.group(2)}", flush=True)
        code = process.wait()
    if code != 0:
        tail = log_path.read_text().splitlines()[-20:]
        raise FlowError(f"make stopped with exit code {code}:\n" + "\n".join(tail))


def flow_variables(work):
    """The platform's slow and fast Liberty and extraction rules, as the flow's own variables give them."""
    names = [f"print-{name}" for name in FLOW_VARIABLES]
    result = subprocess.run(make_command(work, 1, *names), cwd=work, env=flow_environment(),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("make could not print the flow's variables:\n" + result.stderr)
    return parse_flow_variables(result.stdout)


def parse_flow_variables(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+)\s*[:=]\s*(.*)$", line)
        if match and match.group(1) in FLOW_VARIABLES:
            found[match.group(1)] = match.group(2).split()
    for name in FLOW_VARIABLES:
        if not found.get(name):
            raise FlowError(f"the flow gives no {name}")
        for path in found[name]:
            if not Path(path).is_file():
                raise FlowError(f"missing {path}, named in {name}")
    return found


def check_annotation(text):
    """Every driver must carry extracted parasitics."""
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers", text, re.M)
        if not match:
            raise FlowError(f"no count of {kind} drivers in the timing output")
        if int(match.group(1)) != 0:
            raise FlowError(f"{match.group(1)} {kind} drivers after extraction")


def parse_timing(text):
    """Worst setup and hold slack (ns) from the output of final_timing.tcl."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^worst_(setup|hold)_ns\s+(\S+)\s*$", line)
        if not match:
            continue
        kind, word = match.groups()
        if kind in found:
            raise FlowError(f"worst {kind} slack printed twice")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {word!r}") from None
        # OpenSTA gives a huge slack when no path is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst {kind} slack {word} means no path was timed")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the timing output")
    return found


def final_timing(work, corner, variables):
    """Time the routed layout with one corner's Liberty loaded, its wires extracted and the SDC's derates."""
    odb = work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    liberty = variables[f"{corner.upper()}_LIB_FILES"]
    env = dict(os.environ, FLOW_LIBERTY=" ".join(liberty), FLOW_ODB=str(odb), FLOW_SDC=str(SDC),
               FLOW_RCX_RULES=variables["RCX_RULES"][0], FLOW_RC_SCALE=str(RC_SCALE[corner]),
               FLOW_SPEF=str(work / f"6_final_{corner}.spef"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING_TCL)],
                            cwd=work, env=env, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad stopped at the {corner} corner:\n" + (result.stdout + result.stderr)[-2000:])
    check_annotation(result.stdout)
    return parse_timing(result.stdout)


def count_drc_report(text):
    """Violations in a detailed-route DRC report; an empty report is a clean route."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError("the detailed-route DRC report has text but no violation in a known form")
    return count


def parse_route_metrics(text):
    """The flow's own count of violations after its last detailed-route pass."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no detailed-route violation count in the route metrics: {value!r}")
    return value


def route_violations(work):
    """The count from the route metrics, which must agree with the DRC report."""
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    listed = count_drc_report(report.read_text())
    counted = parse_route_metrics(metrics.read_text())
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics count {counted}")
    return counted


def figures(slow, fast, violations):
    """The rows: setup from the slow corner, hold from the fast one."""
    return [("setup_slack_ns", f"{slow['setup']:.3f}"),
            ("hold_slack_ns", f"{fast['hold']:.3f}"),
            ("route_violations", str(violations))]


def main():
    start = time.monotonic()
    work = work_folder()
    try:
        run_flow(work, core_count())
        wall = time.monotonic() - start
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: make took {wall:.0f} s wall and {used.ru_utime + used.ru_stime:.0f} s CPU", flush=True)

        # Time each corner in its own session
        variables = flow_variables(work)
        timing = {}
        for corner in ("slow", "fast"):
            timing[corner] = final_timing(work, corner, variables)
            print(f"flow: {corner} corner, worst setup {timing[corner]['setup']:.3f} ns, "
                  f"worst hold {timing[corner]['hold']:.3f} ns", flush=True)

        violations = route_violations(work)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: done in {time.monotonic() - start:.0f} s wall and "
              f"{used.ru_utime + used.ru_stime:.0f} s CPU", flush=True)
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures(timing["slow"], timing["fast"], violations):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
