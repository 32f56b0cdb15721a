#!/usr/bin/env python3
"""Channel figures from the two-window transient."""

import argparse
import math
import os
import sys

import numpy as np

import start_state

F_LO = 1.0e9
OFFSETS = {"5mhz": 5e6, "10mhz": 10e6, "20mhz": 20e6, "200mhz": 200e6}
WINDOW_NS = 200.0
FIRST_NS = 60.0
SECOND_NS = 290.0

# Smallest EMF that counts as a tone; the bench drives 6.3 mV and 0.63 mV at the band edge
TONE_EMF_V = 0.3e-3
COLUMNS = ("time", "v(emf)", "v(rf)", "i(vamm)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)")


class PostError(Exception):
    pass


def read_table(path):
    """Read a wrdata table with one time column and vector names."""
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise PostError(f"{path}: unexpected columns {header}")
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 100:
        raise PostError(f"{path}: table is empty or garbled")
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise PostError(f"{path}: time does not increase or a value is not finite")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def phasor(time, value, freq, start, length):
    """Complex amplitude of value at freq over [start, start + length], trapezoidal on the raw points."""
    stop = start + length
    if time[0] > start or time[-1] < stop - 1e-12:
        raise PostError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.interp(t, time, value)
    product = x * np.exp(-2j * math.pi * freq * t)
    return 2 * np.trapezoid(product, t) / length


def reflection(z):
    return (z - 50.0) / (z + 50.0)


def db(x):
    return 20 * math.log10(abs(x))


def window_figures(table, start, side=1):
    """S11, gains and sideband rejection over one 200 ns window, side -1 for tones below the LO."""
    t = table["time"]
    length = WINDOW_NS * 1e-9
    out_i = table["v(out_ip)"] - table["v(out_in)"]
    out_q = table["v(out_qp)"] - table["v(out_qn)"]
    figures = {}
    for name, offset in OFFSETS.items():
        if side < 0 and offset > 100e6:
            continue
        f_rf = F_LO + side * offset
        v = phasor(t, table["v(rf)"], f_rf, start, length)
        i = phasor(t, table["i(vamm)"], f_rf, start, length)
        antenna = abs(phasor(t, table["v(emf)"], f_rf, start, length)) / 2
        if not antenna * 2 >= TONE_EMF_V:
            raise PostError(f"no tone at {f_rf / 1e9:.3f} GHz in v(emf) ({2 * antenna * 1e3:.3g} mV)")
        figures[f"s11_{name}"] = db(reflection(v / i))
        if offset < 100e6:
            figures[f"gain_{name}"] = db(abs(phasor(t, out_i, offset, start, length)) / antenna)
    wanted = phasor(t, out_i + 1j * out_q, side * 5e6, start, length)
    image = phasor(t, out_i + 1j * out_q, -side * 5e6, start, length)
    figures["sideband"] = db(wanted / image)
    return figures


def power_mw(table, vdd, start):
    t = table["time"]
    length = WINDOW_NS * 1e-9
    current = -phasor(t, table["i(vsup)"], 0.0, start, length) / 2
    return 1e3 * vdd * current.real


def figures(table, vdd):
    first = window_figures(table, FIRST_NS * 1e-9)
    second = window_figures(table, SECOND_NS * 1e-9)
    return {
        "s11_5mhz_db": first["s11_5mhz"],
        "s11_10mhz_db": first["s11_10mhz"],
        "s11_20mhz_db": first["s11_20mhz"],
        "reflection_200mhz_db": first["s11_200mhz"],
        "gain_5mhz_db": first["gain_5mhz"],
        "gain_20mhz_rel_db": first["gain_20mhz"] - first["gain_5mhz"],
        "sideband_rejection_db": first["sideband"],
        "power_mw": power_mw(table, vdd, FIRST_NS * 1e-9),
        "blocker_drop_db": first["gain_5mhz"] - second["gain_5mhz"],
    }


def lower_figures(table):
    """Figures of the tones below the LO, one window."""
    first = window_figures(table, FIRST_NS * 1e-9, side=-1)
    return {
        "s11_lsb_5mhz_db": first["s11_5mhz"],
        "s11_lsb_10mhz_db": first["s11_10mhz"],
        "s11_lsb_20mhz_db": first["s11_20mhz"],
        "gain_lsb_5mhz_db": first["gain_5mhz"],
        "gain_lsb_20mhz_rel_db": first["gain_20mhz"] - first["gain_5mhz"],
        "sideband_rejection_lsb_db": first["sideband"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lower", action="store_true", help="tones below the LO (channel_lsb.txt)")
    lower = parser.parse_args().lower
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Check the bias and the ring at the start of the run
    log = os.path.join(folder, "run.log")
    print(f"channel_post: reading the start state in {log}", file=sys.stderr)
    with open(log) as handle:
        start = start_state.check(handle.read())
    for figure, value in start.items():
        print(f"{figure} = {value}")

    name = "channel_lsb.txt" if lower else "channel.txt"
    print(f"channel_post: reading {folder}/{name}", file=sys.stderr)
    table = read_table(os.path.join(folder, name))
    if lower:
        result = lower_figures(table)
    else:
        result = figures(table, float(os.environ["SIGNOFF_VDD"]))
    for figure, value in result.items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PostError, start_state.StartError, OSError, KeyError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
