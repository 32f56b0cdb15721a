#!/usr/bin/env python3
"""Phase margin of every loop gain written by the stability bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("frequency", "t_re", "t_im")
MODES = ("receive", "park_star", "park_open")


class PostError(Exception):
    pass


def read_loop(path):
    """Frequency and complex loop gain from one wrdata table."""
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise PostError(f"{path}: unexpected columns {header}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PostError(f"{path}: garbled table ({error})") from None
    if data.shape[1] != len(COLUMNS) or len(data) < 10:
        raise PostError(f"{path}: table is empty or garbled")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: a value is not finite")
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise PostError(f"{path}: frequency does not increase")
    return freq, data[:, 1] + 1j * data[:, 2]


def wrap(degrees):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(degrees + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def margin(freq, gain):
    """Lowest phase margin over every unity-gain crossing, the crossing, and the peak gain.

    A loop gain that stays under 1 has no crossing: its margin counts as 180 degrees.
    """
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak_db = float(magnitude_db.max())
    if magnitude_db.min() > 0:
        raise PostError("loop gain stays above 1 over the whole sweep")
    worst, worst_freq = 180.0, None
    log_freq = np.log10(freq)
    for i in range(len(freq) - 1):
        a, b = magnitude_db[i], magnitude_db[i + 1]
        if (a > 0) == (b > 0):
            continue
        share = a / (a - b)
        crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
        pm = 180.0 - abs(wrap(crossing_phase))
        if pm < worst or worst_freq is None:
            worst = pm
            worst_freq = 10 ** (log_freq[i] + share * (log_freq[i + 1] - log_freq[i]))
    return worst, worst_freq, peak_db


def loop_files(folder):
    """Every loop table of the run, checked for the same cuts in each mode."""
    files = sorted(Path(folder).glob("loop.*.dat"))
    if not files:
        raise PostError(f"{folder}: no loop tables")
    cuts = {}
    for path in files:
        parts = path.name.split(".")
        if len(parts) != 4 or parts[1] not in MODES:
            raise PostError(f"{path.name}: unexpected table name")
        cuts.setdefault(parts[1], set()).add(parts[2])
    if set(cuts) != set(MODES) or len({frozenset(c) for c in cuts.values()}) != 1:
        raise PostError(f"{folder}: modes or cuts are missing: {sorted((m, sorted(c)) for m, c in cuts.items())}")
    return files


def main(folder):
    lowest, lowest_name = None, None
    open_peak = None
    for path in loop_files(folder):
        name = path.name[len("loop."):-len(".dat")]
        freq, gain = read_loop(path)
        pm, crossing, peak_db = margin(freq, gain)
        if crossing is None:
            print(f"loop {name}: no crossing, peak {peak_db:.2f} dB, margin counted as 180 deg")
            open_peak = peak_db if open_peak is None else max(open_peak, peak_db)
        else:
            print(f"loop {name}: crossing at {crossing / 1e6:.2f} MHz, margin {pm:.1f} deg")
        if lowest is None or pm < lowest:
            lowest, lowest_name = pm, name
    print(f"lowest margin in loop {lowest_name}")
    if open_peak is not None:
        print(f"peak_gain_no_crossing_db = {open_peak:.3f}")
    print(f"phase_margin_deg = {lowest:.2f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("loop_post: SIGNOFF_DIR is not set")
    try:
        main(folder)
    except (OSError, PostError) as error:
        sys.exit(f"loop_post: {error}")
