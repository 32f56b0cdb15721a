#!/usr/bin/env python3
"""Datasheet results table from signoff's values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
START = ".. results table start"
END = ".. results table end"

# Testbenches that simulate the extracted mixer_core
WITH_CORE = {"channel", "channel_lsb", "model", "offset", "phase_gen_4g", "phase_gen_3g", "conduction", "mixer_core", "core_views"}
SOURCES = {
    "model_sweep": "model",
    "trim": "schematic of the trim block, with stand-ins for the bias and the recombiner",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow",
}


class TableError(Exception):
    pass


def load_config(path):
    """Spec rows of a configuration, its included limits first."""
    path = ROOT / path
    if not path.is_file():
        raise TableError(f"missing configuration {path}")
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += load_config(data["include"])
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Values of each row by corner, samples kept as a list under their corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing values file {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            if not math.isfinite(number):
                raise TableError(f"{path}: value of {line['row']} is not finite")
            where = line["where"].split()
            if not where or where[0] not in CORNERS:
                raise TableError(f"{path}: unknown corner {line['where']!r}")
            values.setdefault(line["row"], {}).setdefault(where[0], []).append((number, line["netlist"]))
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def meets(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def cell_text(row, entries):
    """One corner's entry: the value, or the range of its samples with the count that miss."""
    numbers = [value for value, _ in entries]
    if len(numbers) == 1:
        text = number(numbers[0])
        return text if meets(row, numbers[0]) else text + " (missed)"
    misses = sum(not meets(row, value) for value in numbers)
    text = f"{number(min(numbers))} to {number(max(numbers))} over {len(numbers)} samples"
    return text + (f", {misses} missed" if misses else "")


def source(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if row["name"] == "model_gain":
        return "model against schematic, extracted mixer_core"
    if row["name"] == "noise_figure":
        return "model estimate from .noise"
    if "layout" in netlists and bench == "mixer_core":
        return "extracted layout"
    if bench in WITH_CORE:
        return "schematic, extracted mixer_core"
    return "schematic"


def build(configs, runs):
    """RST list-table lines for every row of every configuration."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Source", "     - Run"]
    for config, rows in configs:
        for row in rows:
            found, by_corner = {}, {}
            for run_label, run_config, values in runs:
                if run_config == config and row["name"] in values:
                    found.update(values[row["name"]])
                    by_corner.update({corner: run_label for corner in values[row["name"]]})
            label = ", ".join(dict.fromkeys(by_corner[corner] for corner in CORNERS if corner in by_corner))
            entries = [f"   * - {row['name']}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}"]
            if not found:
                entries += ["     - not measured"] + ["     -"] * (len(CORNERS) - 1) + ["     -", "     -"]
                lines += entries
                continue
            netlists = {netlist for corner in found.values() for _, netlist in corner}
            for corner in CORNERS:
                entries.append(f"     - {cell_text(row, found[corner]) if corner in found else ''}".rstrip())
            note = " (out of reach)" if row.get("out_of_reach") else ""
            entries += [f"     - {source(row, netlists)}{note}", f"     - {label}"]
            lines += entries
    return lines


def splice(text, table, generator):
    if text.count(START) != 1 or text.count(END) != 1:
        raise TableError("the datasheet must hold the start and end markers once each")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    note = f"   Generated by {generator}. Edit the generator or rerun it, not this table."
    return head + START + "\n" + note + "\n\n" + "\n".join(table) + "\n\n" + END + tail


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", action="append", required=True, metavar="LABEL|CONFIG|CSV",
                        help="a run's values.csv for a configuration; later entries replace the corners they hold")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    print("reading configurations and values", flush=True)
    runs, configs = [], []
    for entry in args.values:
        parts = entry.split("|")
        if len(parts) != 3:
            raise TableError(f"--values wants LABEL|CONFIG|CSV, got {entry!r}")
        label, config, path = parts
        runs.append((label, config, read_values(path)))
        if config not in [name for name, _ in configs]:
            configs.append((config, load_config(config)))
    table = build(configs, runs)
    out = ROOT / args.out
    out.write_text(splice(out.read_text(), table, "scripts/datasheet_table.py from signoff's spec/values.csv"))
    print(f"wrote {len(table)} table lines into {args.out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
