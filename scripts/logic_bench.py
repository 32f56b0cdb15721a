#!/usr/bin/env python3
"""Calibration logic testbench in Icarus."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/cal_logic.sv", "benches/offset_path.sv", "benches/cal_logic_tb.sv")
TOP = "cal_logic_tb"

# Figure of each run and its plusargs
RUNS = (("failures", ()), ("reset_unknowns", ("+reset_test",)))

FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N' in a run's log."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.M)
    if not lines:
        raise BenchError(f"no '{name} =' line in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} =' lines in the log")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def build(sources, image):
    """Compile the testbench, or raise with the compiler's message."""
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.stdout or result.stderr:
        print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with exit code {result.returncode}")


def run(command, log):
    """Run one simulation, echo its progress and return its log."""
    # The testbench ends itself by cycle count and simulated time, so no wall-clock limit is set
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)

    # Keep figure lines out of the echo, so that each figure is printed once
    for line in text.splitlines():
        if not FIGURE_LINE.match(line):
            print("  " + line)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} ended with exit code {result.returncode}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "icarus"
    image = folder / f"{TOP}.vvp"

    print(f"building {image}", flush=True)
    try:
        build([ROOT / source for source in SOURCES], image)
    except BenchError as error:
        print(f"ERROR {error}", flush=True)
        return 1

    figures = {}
    status = 0
    for name, plusargs in RUNS:
        print(f"running vvp {' '.join(plusargs)}".rstrip(), flush=True)
        started = time.monotonic()
        try:
            text = run(["vvp", "-n", str(image), *plusargs], folder / f"{name}.log")
            figures[name] = figure(text, name)
        except BenchError as error:
            print(f"ERROR {error}", flush=True)
            status = 1
        print(f"run took {time.monotonic() - started:.2f} s", flush=True)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
