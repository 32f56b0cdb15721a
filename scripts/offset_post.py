#!/usr/bin/env python3
"""Offset figures from the parked search and two receive-mode windows."""

import argparse
import os
import sys

import numpy as np

import start_state

COLUMNS = (
    "time", "v(vdd)", "v(park)", "v(cmp_clk)", "v(nlop)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)",
    "v(xdut.xcore.g0)", "v(xdut.xcore.g1)",
)
GATES = ("v(xdut.xcore.g0)", "v(xdut.xcore.g1)")
BEFORE_NS = (-10.0, -0.5)
PARKED_NS = (-5.0, -0.5)
# Receive mode settles with about 7 ns after a swing that peaks near 12 ns, so
# the reading window starts 40 ns after park falls and the confirming window two
# time constants later. Both hold whole periods of the 1 GHz LO.
RECEIVE_NS = (40.0, 45.0)
LATE_NS = (50.0, 55.0)
PULSE_NS = (20.0, 22.0)
STARTUP_NS = 20.0
LO_LEVEL_V = 0.1
LO_START_NS = 1.0


class PostError(Exception):
    pass


def read_table(path, columns=None, min_rows=2):
    """Read a wrdata table with one time column and vector names."""
    with open(path) as handle:
        header = handle.readline().split()
        if columns is not None and tuple(header) != columns:
            raise PostError(f"{path}: unexpected columns {header}")
        if len(header) < 2 or header[0] != "time":
            raise PostError(f"{path}: no time column")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header) or len(data) < min_rows:
        raise PostError(f"{path}: table is empty or garbled")
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise PostError(f"{path}: time does not increase or a value is not finite")
    return {name: data[:, i] for i, name in enumerate(header)}


def crossing(time, value, level, rising, after=0.0):
    """Time of the first crossing of level in one direction after a given time."""
    above = value > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for k in edges:
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            return at
    raise PostError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.3g} s")


def mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the raw points."""
    if not stop > start:
        raise PostError(f"empty window {start:.4g} to {stop:.4g} s")
    if time[0] > start or time[-1] < stop:
        raise PostError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(t, time, value), t) / (stop - start)


def offsets(table, start, stop):
    """Means of out_p - out_n over a window, I and Q, in V."""
    t = table["time"]
    off_i = mean(t, table["v(out_ip)"] - table["v(out_in)"], start, stop)
    off_q = mean(t, table["v(out_qp)"] - table["v(out_qn)"], start, stop)
    return np.array([off_i, off_q])


def worse_offset_mv(table, start, stop):
    """Magnitude of the mean of out_p - out_n, worse of I and Q, in mV."""
    return 1e3 * np.max(np.abs(offsets(table, start, stop)))


def check_pulses(table, park_fall, vdd):
    """Every listed switch gate must swing rail to rail in the pulse window."""
    t = table["time"]
    start, stop = park_fall + 1e-9 * PULSE_NS[0], park_fall + 1e-9 * PULSE_NS[1]
    if t[-1] < stop:
        raise PostError("the run ends before the switch pulse check")
    inside = (t >= start) & (t <= stop)
    for gate in GATES:
        value = table[gate][inside]
        if value.size < 4 or value.max() < 0.8 * vdd or value.min() > 0.2 * vdd:
            raise PostError(f"{gate} does not pulse {PULSE_NS[0]:.0f} ns after park falls")


def check_lo_start(table, park_fall):
    """The bench LO must stay static while parked and start as park falls."""
    t = table["time"]
    running = np.nonzero(np.abs(table["v(nlop)"]) > LO_LEVEL_V)[0]
    if running.size == 0:
        raise PostError("the LO never starts")
    start = t[running[0]]
    if abs(start - park_fall) > 1e-9 * LO_START_NS:
        raise PostError(f"the LO starts at {1e9 * start:.2f} ns, not as park falls at {1e9 * park_fall:.2f} ns")


def figures(table):
    t = table["time"]
    vdd = table["v(vdd)"][0]
    half = vdd / 2
    result = {}

    # search parked from the start to the last strobe
    if table["v(park)"][0] < half:
        raise PostError("park is low at the start of the run")
    park_fall = crossing(t, table["v(park)"], half, rising=False)
    strobe = crossing(t, table["v(cmp_clk)"], half, rising=True)
    if not 1e-9 * (STARTUP_NS - BEFORE_NS[0]) < strobe < park_fall:
        raise PostError("the first strobe is not inside the parked interval")
    last_strobe = strobe
    while True:
        try:
            last_strobe = crossing(t, table["v(cmp_clk)"], half, rising=True, after=last_strobe)
        except PostError:
            break
    if last_strobe > park_fall:
        raise PostError("a strobe comes after park falls")
    check_lo_start(table, park_fall)
    check_pulses(table, park_fall, vdd)

    # offsets before, parked and in receive mode
    result["offset_before_mv"] = worse_offset_mv(table, strobe + 1e-9 * BEFORE_NS[0], strobe + 1e-9 * BEFORE_NS[1])
    result["offset_parked_mv"] = worse_offset_mv(table, park_fall + 1e-9 * PARKED_NS[0], park_fall + 1e-9 * PARKED_NS[1])
    reading = offsets(table, park_fall + 1e-9 * RECEIVE_NS[0], park_fall + 1e-9 * RECEIVE_NS[1])
    confirming = offsets(table, park_fall + 1e-9 * LATE_NS[0], park_fall + 1e-9 * LATE_NS[1])
    result["offset_after_mv"] = 1e3 * np.max(np.abs(reading))
    result["offset_late_mv"] = 1e3 * np.max(np.abs(confirming))

    # settling, larger move of I and Q from the reading to the confirming window
    result["offset_settle_mv"] = 1e3 * np.max(np.abs(confirming - reading))
    result["park_fall_ns"] = 1e9 * park_fall

    # accepted timepoints per ns, parked after reset and in receive mode
    parked = (t > 1e-9 * STARTUP_NS) & (t < park_fall)
    receive = t > park_fall
    result["parked_points_per_ns"] = parked.sum() / (1e9 * park_fall - STARTUP_NS)
    result["receive_points_per_ns"] = receive.sum() / (1e9 * (t[-1] - park_fall))
    return result


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # check the bias and the parked ring at the start of the run
    log = os.path.join(folder, "run.log")
    print(f"offset_post: reading the start state in {log}", file=sys.stderr)
    with open(log) as handle:
        start = start_state.check(handle.read())
    if start["start_parked"] != 1:
        raise PostError("the run does not start parked")
    for figure, value in start.items():
        print(f"{figure} = {value}")

    print(f"offset_post: reading {folder}/offset.txt", file=sys.stderr)
    table = read_table(os.path.join(folder, "offset.txt"), COLUMNS, min_rows=100)
    for figure, value in figures(table).items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PostError, start_state.StartError, OSError, KeyError, ValueError) as error:
        print(f"offset_post: error: {error}", file=sys.stderr)
        print(f"error: {error}")
        sys.exit(1)
