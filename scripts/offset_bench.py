#!/usr/bin/env python3
"""Offset testbench: parked search under the calibration logic, then receive mode at its codes."""

import argparse
import os
import sys
from pathlib import Path

import finger_stats
import offset_post
import spice_run
import start_state

LOGIC = spice_run.ROOT / "build" / "offset_logic.vvp"


def log_step(text):
    print(f"offset: {text}", file=sys.stderr, flush=True)


def parked_start(log):
    """Start state of a run that must begin parked."""
    start = start_state.check(log)
    if start["start_parked"] != 1:
        raise offset_post.PostError("the run does not start parked")
    return start


def search(where):
    """The parked search, with the logic linked into the run folder."""
    if not LOGIC.is_file():
        raise spice_run.RunError(f"missing {LOGIC}, run make build first")
    link = where["dir"] / LOGIC.name
    if link.is_symlink() or link.exists():
        link.unlink()
    where["dir"].mkdir(parents=True, exist_ok=True)
    link.symlink_to(LOGIC)

    # d_cosim finds the logic in the run folder
    body = spice_run.inline("benches/offset_search.sp").replace("$ROOT/build/", "./")
    log = spice_run.run("offset_search", body, where)
    start = parked_start(log)
    table = offset_post.read_table(where["dir"] / "search.txt", offset_post.SEARCH_COLUMNS, min_rows=100)
    return start, offset_post.search_figures(table)


def receive(where, codes, parked):
    """Receive mode from the parked state at the searched codes."""
    params = "\n".join(f".param {name}={bit}" for name, bit in codes.items())
    body = params + "\n" + spice_run.inline("benches/offset_receive.sp")
    log = spice_run.run("offset_receive", body, where)
    start = parked_start(log)
    table = offset_post.read_table(where["dir"] / "receive.txt", offset_post.RECEIVE_COLUMNS, min_rows=100)
    return start, offset_post.receive_figures(table, parked)


def finger_header(where):
    """The corner's header with the drawn fingers' mismatch (scripts/finger_stats.py)."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / finger_stats.MODELS
    folder = Path(where["dir"])
    text = finger_stats.header(Path(where["header"]).read_text(), kit, folder / "kit_fingers")
    path = folder / "header_fingers.spice"
    path.write_text(text)
    return dict(where, header=str(path))


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    where = finger_header(spice_run.corner())
    log_step(f"searching parked at {where['corner']}, seed {os.environ.get('SIGNOFF_SEED', 'unset')}")
    start, (figures, codes, parked) = search(where)
    for name, value in start.items():
        print(f"{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    log_step("codes " + " ".join(f"{name}={bit}" for name, bit in codes.items()))

    log_step("running receive mode at those codes")
    start, figures = receive(where, codes, parked)
    for name, value in start.items():
        print(f"receive_{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (finger_stats.StatsError, offset_post.PostError, spice_run.RunError, start_state.StartError, OSError, KeyError, ValueError) as error:
        print(f"offset: error: {error}", file=sys.stderr)
        print(f"error: {error}")
        sys.exit(1)
