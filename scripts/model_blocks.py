#!/usr/bin/env python3
"""Block runs for the channel model."""

import math
import re
from pathlib import Path

import numpy as np

import spice_run

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
ANTENNA_BANK_OHM = 460.0

# Offsets at which the noise densities are handed to the model
NOISE_OFFSETS = (1e6, 2e6, 5e6, 10e6, 20e6, 40e6, 60e6)

# Pattern amplitude on bb and step of the rf source under bb in the driven bank run
BANK_V = 0.02
RF_STEP_V = 0.1

# Half widths of the DC sweeps that the cubic fits use
LNA_FIT_V = 0.06
REC_FIT_V = 0.2


class BlockError(Exception):
    pass


def read_wrdata(path, names, complex_values):
    """Columns of an ngspice wrdata file with vector names, keyed by name; complex pairs joined."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BlockError(f"{path.name}: {error}") from None
    width = 1 + len(names) * (2 if complex_values else 1)
    expected = [header[0]] + [name for name in names for _ in range(2 if complex_values else 1)]
    if header != expected or data.shape[1] != width or len(data) < 1:
        raise BlockError(f"{path.name}: columns {header} do not match {expected}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name}: a value is not finite")
    table = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        if complex_values:
            table[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            table[name] = data[:, 1 + index]
    return table


def at(freq, values, target):
    """Value at one frequency, interpolated on log frequency; the frequency must lie in the sweep."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise BlockError(f"{target:.3g} Hz lies outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    values = np.asarray(values)
    log_f = np.log(freq)
    if np.iscomplexobj(values):
        return np.interp(math.log(target), log_f, values.real) + 1j * np.interp(math.log(target), log_f, values.imag)
    return float(np.interp(math.log(target), log_f, values))


def pole_frequency(freq, gain):
    """First frequency where |gain| falls to 1/sqrt(2) of its value at the lowest frequency."""
    magnitude = np.abs(np.asarray(gain))
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BlockError("the gain never falls by 3 dB in the sweep")
    k = below[0]
    # interpolate the crossing on log frequency
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))))


def cubic_fit(x, y, center, half_width):
    """Slope a1 and cubic term a3 of y against x - center, fitted within center +- half_width."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x - center) <= half_width * (1 + 1e-9)
    if inside.sum() < 9:
        raise BlockError(f"only {inside.sum()} points within {half_width} V of {center:.4f} V")
    if x[inside].min() > center - 0.9 * half_width or x[inside].max() < center + 0.9 * half_width:
        raise BlockError(f"the sweep does not span {half_width} V on both sides of {center:.4f} V")
    a3, a2, a1, a0 = np.polyfit(x[inside] - center, y[inside], 3)
    return float(a1), float(a3)


def compression_amplitude(a1, a3, drop_db=1.0):
    """Sine amplitude at which the mean slope of a1 x + a3 x^3 falls by drop_db; None if it never falls."""
    if a1 == 0:
        raise BlockError("zero small-signal slope")
    ratio = a3 / a1
    if ratio >= 0:
        return None
    return math.sqrt((1 - 10 ** (-drop_db / 20)) / (1.5 * -ratio))


def fill(text, values):
    """Deck text with every @NAME@ replaced; a token left over or a name unused fails."""
    for name, value in values.items():
        token = f"@{name}@"
        if token not in text:
            raise BlockError(f"{token} does not occur in the deck")
        text = text.replace(token, f"{value:.6g}")
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError("deck tokens left: " + ", ".join(sorted(set(left))))
    return text


def deck(name):
    return (ROOT / "benches" / "model" / name).read_text()


def lna_parameters(ac, noise):
    """Forward gains, poles, Rf, Rx, input capacitance and noise current of one path."""
    freq = ac["scale"]
    a_fb = -ac["v(fb)"] / ac["v(bbp)"]
    a_x = -ac["v(x)"] / ac["v(bbp)"]
    y_path = ac["i(vpin)"] / ac["v(bbp)"]
    y_rx = ac["i(vrx)"] / ac["v(bbp)"]

    # take the low-frequency figures at 1 MHz, above the DC block's corner
    a0_fb = at(freq, a_fb, 1e6).real
    a0_x = at(freq, a_x, 1e6).real
    if a0_fb <= 0 or a0_x <= 0:
        raise BlockError(f"LNA gains have the wrong sign: to fb {a0_fb:.3f}, to x {a0_x:.3f}")
    rx = 1 / at(freq, y_rx, 1e6).real
    if rx <= 0:
        raise BlockError(f"Rx current has the wrong sign ({rx:.1f} ohm)")

    # Rf from the real part, then the rest of the susceptance as the input capacitance
    y1 = at(freq, y_path, 1e6)
    a1 = at(freq, a_fb, 1e6)
    rf = (1 + a1.real) / (y1.real - 1 / rx)
    if rf <= 0:
        raise BlockError(f"Rf comes out at {rf:.1f} ohm")
    w = 2 * math.pi * 10e6
    y10 = at(freq, y_path, 10e6)
    a10 = at(freq, a_fb, 10e6)
    c_lna = (y10.imag - a10.imag / rf) / w

    # noise current at bb: a current i there moves bb as the antenna source does by i times 460 ohm
    noise_i = [at(noise["scale"], noise["inoise_spectrum"], f) / ANTENNA_BANK_OHM for f in NOISE_OFFSETS]
    return {
        "a0_fb": a0_fb,
        "fp_fb": pole_frequency(freq, a_fb),
        "a0_x": a0_x,
        "fp_x": pole_frequency(freq, a_x),
        "rf": rf,
        "rx": rx,
        "c_lna": c_lna,
        "rin": 1 / (y1.real - 1 / rx),
        "noise_lna": [value ** 2 for value in noise_i],
    }


def recombiner_parameters(one, half, noise):
    """Weight-1 gain, weight ratio, output pole and output noise of I."""
    freq = one["scale"]
    gain_one = (one["v(out_ip)"] - one["v(out_in)"]) / (one["v(x0)"] - one["v(x4)"])
    gain_half = (half["v(out_ip)"] - half["v(out_in)"]) / (half["v(x1)"] - half["v(x5)"])
    g_rec = abs(at(freq, gain_one, 1e6))
    ratio = abs(at(freq, gain_half, 1e6)) / g_rec
    return {
        "g_rec": g_rec,
        "w_half": ratio,
        "f_out": pole_frequency(freq, gain_one),
        "noise_rec": [at(noise["scale"], noise["onoise_spectrum"], f) ** 2 for f in NOISE_OFFSETS],
    }


def core_parameters(rf_table, bb_table):
    """C_rf at the LO with every switch off, and the bank capacitance of one node at 10 MHz."""
    y_rf = -rf_table["i(vrf)"][0] / rf_table["v(rf)"][0]
    c_rf = y_rf.imag / (2 * math.pi * rf_table["scale"][0].real)
    # the current through the 460 ohm feed all enters the node, so divide it by the node voltage
    y_bb = -bb_table["i(vbb0)"] / bb_table["v(bb0)"]
    c_bb = float(np.mean(y_bb.imag / (2 * math.pi * bb_table["scale"].real)))
    if c_rf <= 0 or c_bb <= 0:
        raise BlockError(f"core capacitances not positive: C_rf {c_rf:.3g} F, Cbb {c_bb:.3g} F")
    return {"c_rf": c_rf, "c_bb": c_bb}


def bank_levels(center, amplitude=BANK_V, paths=8):
    """bb levels of a tone at the LO: center plus amplitude cos(k 2 pi / paths)."""
    return [center + amplitude * math.cos(2 * math.pi * k / paths) for k in range(paths)]


def switch_resistance(bb_levels, rf_level, rf_current):
    """Resistance with gaps: mean bb level over rf level, over the mean current into the rf source."""
    if rf_current <= 0:
        raise BlockError(f"no current flows from bb to rf ({rf_current:.3g} A)")
    step = sum(bb_levels) / len(bb_levels) - rf_level
    if step <= 0:
        raise BlockError(f"bb lies {step * 1e3:.2f} mV under rf")
    return step / rf_current


def bank_admittance(currents, amplitude=BANK_V):
    """Admittance of each node for the forward sequence, from the currents that the sources push into bb."""
    paths = len(currents)
    if paths != 8:
        raise BlockError(f"{paths} bank currents, 8 expected")
    phasor = sum(current * complex(math.cos(-2 * math.pi * k / paths), math.sin(-2 * math.pi * k / paths))
                 for k, current in enumerate(currents))
    return 2 * phasor / (paths * amplitude)


def noise_ratio(resistance, density, temperature_c, feed=10e3):
    """Noise density of a resistor seen through a noiseless feed, over 4kTR of its DC resistance."""
    if resistance <= 0 or density <= 0:
        raise BlockError(f"resistance {resistance:.4g} ohm or noise {density:.4g} V2/Hz not positive")
    temperature = temperature_c + 273.15
    expected = 4 * BOLTZMANN * temperature * resistance * (feed / (feed + resistance)) ** 2
    return density / expected
