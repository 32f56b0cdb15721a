#!/usr/bin/env python3
"""Datasheet curves from the model sweep and the transistor rows."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}


class PlotError(Exception):
    pass


def read_csv(path, columns):
    """Columns of a CSV as float lists; an empty cell becomes None."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in columns):
            raise PlotError(f"{path}: columns {reader.fieldnames}, wanted {columns}")
        out = {name: [] for name in columns}
        for line in reader:
            for name in columns:
                text = line[name].strip()
                out[name].append(float(text) if text else None)
    if not out[columns[0]]:
        raise PlotError(f"{path} is empty")
    return out


def transistor_points(values_path):
    """Gain and S11 points of the transistor rows, by corner, at signed offsets in MHz."""
    table = read_csv(values_path, ["value"])
    rows = {}
    with Path(values_path).open() as handle:
        for line in csv.DictReader(handle):
            rows.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    gain, s11 = {}, {}
    for corner in CORNERS:
        points = []
        if corner in rows.get("gain", {}):
            points.append((5.0, rows["gain"][corner]))
            if corner in rows.get("gain_20mhz", {}):
                points.append((20.0, rows["gain"][corner] + rows["gain_20mhz"][corner]))
        if corner in rows.get("gain_lsb", {}):
            points.append((-5.0, rows["gain_lsb"][corner]))
            if corner in rows.get("gain_20mhz_lsb", {}):
                points.append((-20.0, rows["gain_lsb"][corner] + rows["gain_20mhz_lsb"][corner]))
        gain[corner] = points
        s11[corner] = [(offset, rows[row][corner]) for offset, row in ((5.0, "s11_inband"), (-5.0, "s11_inband_lsb"))
                       if corner in rows.get(row, {})]
    if not table["value"]:
        raise PlotError(f"{values_path} holds no rows")
    return gain, s11


def finish(figure, axes, xlabel, ylabel, title, out):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"wrote {out}")


def sweep_plot(sweeps, points, column, ylabel, title, out, limit=None):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in CORNERS:
        data = sweeps[corner]
        axes.plot(data["offset_mhz"], data[column], color=COLOURS[corner], label=f"model, {corner}")
        if points.get(corner):
            x, y = zip(*points[corner])
            axes.plot(x, y, "o", color=COLOURS[corner], markerfacecolor="none")
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle=":", linewidth=1)
    finish(figure, axes, "offset from the LO (MHz)", ylabel, title, out)


def line_plot(curves, xname, yname, xlabel, ylabel, title, out):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in CORNERS:
        data = curves[corner]
        pairs = [(x, y) for x, y in zip(data[xname], data[yname]) if y is not None]
        if pairs:
            x, y = zip(*pairs)
            axes.plot(x, y, color=COLOURS[corner], label=corner)
    finish(figure, axes, xlabel, ylabel, title, out)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="model_sweep run folder with {corner} in its path")
    parser.add_argument("--values", required=True, help="values.csv of the run that holds the transistor rows")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)

    print("reading the model curves and transistor rows", flush=True)
    sweeps, b1db, noise = {}, {}, {}
    for corner in CORNERS:
        folder = Path(args.runs.format(corner=corner))
        sweeps[corner] = read_csv(folder / "model_sweep.csv", ["offset_mhz", "gain_db", "s11_db"])
        b1db[corner] = read_csv(folder / "model_b1db.csv", ["blocker_offset_mhz", "b1db_dbm"])
        noise[corner] = read_csv(folder / "model_nf_estimate.csv", ["offset_mhz", "nf_estimate_db"])
    gain_points, s11_points = transistor_points(args.values)

    sweep_plot(sweeps, gain_points, "gain_db", "antenna to I (dB)",
               "Gain against offset: model lines, transistor points", out / "plot_gain.png")
    sweep_plot(sweeps, s11_points, "s11_db", "S11 (dB)",
               "S11 against offset: model lines, transistor points", out / "plot_s11.png", limit=-10)
    line_plot(b1db, "blocker_offset_mhz", "b1db_dbm", "blocker offset from the LO (MHz)",
              "blocker for 1 dB compression (dBm)", "B1dB at 5 MHz offset (model)", out / "plot_b1db.png")
    line_plot(noise, "offset_mhz", "nf_estimate_db", "offset from the LO (MHz)", "noise figure estimate (dB)",
              "Noise figure estimate, I + jQ, one sideband (model)", out / "plot_nf.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")
