#!/usr/bin/env python3
"""Offset spread of the merged core against the per-finger core."""

import argparse
import math
import re
import sys
from pathlib import Path

AGREE = 0.20
FIGURE = re.compile(r"^offset_after_mv\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class ViewsError(Exception):
    pass


def read_offsets(folder):
    """offset_after_mv of every sample under folder, by sample number."""
    runs = Path(folder) / "spec" / "offset"
    if not runs.is_dir():
        raise ViewsError(f"no offset runs in {folder}")
    values = {}
    for run in sorted(runs.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise ViewsError(f"{run.name} has no log")
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise ViewsError(f"{run.name} printed offset_after_mv {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ViewsError(f"{run.name}: offset_after_mv is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ViewsError(f"{run.name}: offset_after_mv {value} is not a magnitude")
        values[int(match.group(1))] = value
    if not values:
        raise ViewsError(f"no samples in {runs}")
    return values


def rms(values):
    return math.sqrt(sum(v * v for v in values) / len(values))


def compare(merged, fingers):
    """rms of both views and whether they agree; the views must hold the same samples."""
    # Compare the views as a whole, because each draws other numbers
    if sorted(merged) != sorted(fingers):
        raise ViewsError(f"the views hold samples {sorted(merged)} and {sorted(fingers)}")
    a, b = rms(merged.values()), rms(fingers.values())
    if min(a, b) == 0:
        raise ViewsError("a view reads no offset at all")
    return a, b, max(a, b) / min(a, b) <= 1 + AGREE


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("merged", help="--out folder of the run on the merged view")
    parser.add_argument("fingers", help="--out folder of the run on the per-finger view")
    args = parser.parse_args()
    merged, fingers = read_offsets(args.merged), read_offsets(args.fingers)
    a, b, agree = compare(merged, fingers)
    print(f"samples = {len(merged)}")
    print(f"offset_rms_merged_mv = {a:.3f}")
    print(f"offset_rms_fingers_mv = {b:.3f}")
    print(f"offset_rms_ratio = {a / b:.3f}")
    print(f"views {'agree' if agree else 'differ'} within {AGREE:.0%}")
    return 0 if agree else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ViewsError, OSError) as error:
        print(f"offset_views: error: {error}", file=sys.stderr)
        sys.exit(2)
