#!/usr/bin/env python3
"""Spectrum of I + jQ from a channel run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_post  # noqa: E402


def spectrum(table, start, length, offsets):
    """Gain of I + jQ at each offset over the antenna voltage, in dB."""
    t = table["time"]
    complex_out = (table["v(out_ip)"] - table["v(out_in)"]) + 1j * (table["v(out_qp)"] - table["v(out_qn)"])
    antenna = abs(channel_post.phasor(t, table["v(emf)"], 1.005e9, start, length)) / 2
    return [20 * math.log10(abs(channel_post.phasor(t, complex_out, f, start, length)) / 2 / antenna)
            for f in offsets]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="channel.txt of a channel run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Channel at tt, schematic")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"plot_channel: reading {args.table}")
    table = channel_post.read_table(args.table)
    offsets = np.arange(-40e6, 40e6 + 1, 5e6)
    gains = spectrum(table, channel_post.FIRST_NS * 1e-9, channel_post.WINDOW_NS * 1e-9, offsets)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.stem(offsets / 1e6, gains, bottom=min(gains) - 5)
    axes.set_xlabel("baseband frequency of I + jQ (MHz)")
    axes.set_ylabel("level over antenna voltage (dB)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_channel: wrote {args.output}")


if __name__ == "__main__":
    main()
