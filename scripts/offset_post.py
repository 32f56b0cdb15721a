"""Offset figures from the parked search and two receive-mode windows."""

import numpy as np

CODES = tuple(f"c{side}{bit}" for side in "iq" for bit in range(7))
SEARCH_COLUMNS = (
    "time", "v(vdd)", "v(park)", "v(cmp_clk)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)",
) + tuple(f"v({code})" for code in CODES)
RECEIVE_COLUMNS = (
    "time", "v(vdd)", "v(park)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)",
    "v(xdut.xcore.g0)", "v(xdut.xcore.g1)",
)
GATES = ("v(xdut.xcore.g0)", "v(xdut.xcore.g1)")
BEFORE_NS = (-10.0, -0.5)
PARKED_NS = (-5.0, -0.5)
# The receive run starts parked at the searched codes. Its operating point must
# repeat the parked outputs that the search left, or the two runs are not the
# same mismatch sample. The first nanosecond after it carries the RF-mode kick.
REPEAT_MV = 1.0
# The outputs swing for about 30 ns after park falls, so the reading window
# starts 40 ns after park falls and the confirming window 10 ns later. Both hold
# whole periods of the 1 GHz LO.
RECEIVE_NS = (40.0, 45.0)
LATE_NS = (50.0, 55.0)
PULSE_NS = (20.0, 22.0)
STARTUP_NS = 20.0
CODE_LEVEL = 0.2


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


def check_pulses(table, fall, vdd):
    """Every listed switch gate must swing rail to rail in the pulse window."""
    t = table["time"]
    start, stop = fall + 1e-9 * PULSE_NS[0], fall + 1e-9 * PULSE_NS[1]
    if t[-1] < stop:
        raise PostError("the run ends before the switch pulse check")
    inside = (t >= start) & (t <= stop)
    for gate in GATES:
        value = table[gate][inside]
        if value.size < 4 or value.max() < 0.8 * vdd or value.min() > 0.2 * vdd:
            raise PostError(f"{gate} does not pulse {PULSE_NS[0]:.0f} ns after park falls")


def park_fall(table):
    """Time at which park falls, after a parked start."""
    half = table["v(vdd)"][0] / 2
    if table["v(park)"][0] < half:
        raise PostError("park is low at the start of the run")
    return crossing(table["time"], table["v(park)"], half, rising=False)


def code_bits(table):
    """Codes that the search leaves, as bits named code_i0 to code_q6."""
    vdd = table["v(vdd)"][-1]
    bits = {}
    for code in CODES:
        level = table[f"v({code})"][-1]
        if level > (1 - CODE_LEVEL) * vdd:
            bits[f"code_{code[1:]}"] = 1
        elif level < CODE_LEVEL * vdd:
            bits[f"code_{code[1:]}"] = 0
        else:
            raise PostError(f"{code} ends at {level:.3f} V, between the logic levels")
    return bits


def search_figures(table):
    """Offsets before and after the parked search, its codes and the parked outputs in V."""
    t = table["time"]
    half = table["v(vdd)"][0] / 2
    fall = park_fall(table)

    # search parked from the start to the last strobe
    strobe = crossing(t, table["v(cmp_clk)"], half, rising=True)
    if not 1e-9 * (STARTUP_NS - BEFORE_NS[0]) < strobe < fall:
        raise PostError("the first strobe is not inside the parked interval")
    last_strobe = strobe
    while True:
        try:
            last_strobe = crossing(t, table["v(cmp_clk)"], half, rising=True, after=last_strobe)
        except PostError:
            break
    if last_strobe > fall:
        raise PostError("a strobe comes after park falls")

    parked = offsets(table, fall + 1e-9 * PARKED_NS[0], fall + 1e-9 * PARKED_NS[1])
    result = {
        "offset_before_mv": worse_offset_mv(table, strobe + 1e-9 * BEFORE_NS[0], strobe + 1e-9 * BEFORE_NS[1]),
        "offset_parked_mv": 1e3 * np.max(np.abs(parked)),
        "park_fall_ns": 1e9 * fall,
        "parked_points_per_ns": ((t > 1e-9 * STARTUP_NS) & (t < fall)).sum() / (1e9 * fall - STARTUP_NS),
    }
    return result, code_bits(table), parked


def receive_figures(table, parked):
    """Offsets in receive mode, after a start that repeats the parked outputs of the search."""
    t = table["time"]
    fall = park_fall(table)
    check_pulses(table, fall, table["v(vdd)"][0])

    # the same sample, parked at the same codes
    again = np.array([table["v(out_ip)"][0] - table["v(out_in)"][0], table["v(out_qp)"][0] - table["v(out_qn)"][0]])
    repeat = 1e3 * np.max(np.abs(again - parked))
    if repeat > REPEAT_MV:
        raise PostError(f"the receive run starts {repeat:.2f} mV away from the parked outputs of the search")

    # reading and confirming windows
    reading = offsets(table, fall + 1e-9 * RECEIVE_NS[0], fall + 1e-9 * RECEIVE_NS[1])
    confirming = offsets(table, fall + 1e-9 * LATE_NS[0], fall + 1e-9 * LATE_NS[1])
    return {
        "offset_repeat_mv": repeat,
        "offset_after_mv": 1e3 * np.max(np.abs(reading)),
        "offset_late_mv": 1e3 * np.max(np.abs(confirming)),
        # settling, larger move of I and Q from the reading to the confirming window
        "offset_settle_mv": 1e3 * np.max(np.abs(confirming - reading)),
        "receive_points_per_ns": (t > fall).sum() / (1e9 * (t[-1] - fall)),
    }
