"""Channel figures on synthetic waveforms with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_post  # noqa: E402

STEP = 10e-12
STOP = 490e-9
EMF = 6.325e-3
# the band-edge tones run 20 dB lower
EDGE_EMF = 0.6325e-3


# Loads that differ from tone to tone, so that a tone read at the wrong offset shows
LOADS = {5e6: 75 + 10j, 10e6: 30 - 15j, 20e6: 11 - 18j, 200e6: 75 + 10j}
LOADS_BELOW = {-5e6: 60 - 20j, -10e6: 45 + 30j, -20e6: 20 + 5j}


def s11(z_load):
    return 20 * math.log10(abs((z_load - 50) / (z_load + 50)))


def antenna_port(t, offsets, z_load):
    """Source EMF, pin voltage and pin current of tones at the given offsets into a known load,
    one load for every tone or a dict of loads by offset."""
    emf = np.zeros_like(t)
    v_rf = np.zeros_like(t)
    i_rf = np.zeros_like(t)
    for offset in offsets:
        load = z_load[offset] if isinstance(z_load, dict) else z_load
        amplitude = EDGE_EMF if abs(offset) == 10e6 else EMF
        w = 2 * math.pi * (1e9 + offset)
        emf += amplitude * np.cos(w * t)
        v_phasor = amplitude * load / (load + 50)
        v_rf += np.real(v_phasor * np.exp(1j * w * t))
        i_rf += np.real(v_phasor / load * np.exp(1j * w * t))
    return emf, v_rf, i_rf


def synthetic(z_load=LOADS, gain_db=30.0, rel20_db=-3.0, image_db=40.0, drop_db=0.5, supply_a=5e-3,
              offsets=(5e6, 10e6, 20e6, 200e6)):
    """Waveforms of a channel with a known load, gain, image and compression."""
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    second = t >= 260e-9
    emf, v_rf, i_rf = antenna_port(t, offsets, z_load)
    antenna = EMF / 2
    g5 = 10 ** (gain_db / 20) * antenna * np.where(second, 10 ** (-drop_db / 20), 1.0)
    g10 = 10 ** ((gain_db - 1.0) / 20) * EDGE_EMF / 2
    g20 = 10 ** ((gain_db + rel20_db) / 20) * antenna
    image = 10 ** (-image_db / 20)
    w5, w10, w20 = 2 * math.pi * 5e6, 2 * math.pi * 10e6, 2 * math.pi * 20e6
    complex_out = (g5 * (np.exp(1j * w5 * t) + image * np.exp(-1j * w5 * t)) + g10 * np.exp(1j * w10 * t)
                   + g20 * np.exp(1j * w20 * t))
    out_i, out_q = complex_out.real, complex_out.imag
    columns = [t, emf, v_rf, i_rf, 0.6 + out_i / 2, 0.6 - out_i / 2, 0.6 + out_q / 2, 0.6 - out_q / 2,
               np.full_like(t, -supply_a)]
    return {name: column for name, column in zip(channel_post.COLUMNS, columns)}


def write(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(channel_post.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in channel_post.COLUMNS]))


def test_known_channel():
    print("checking figures of a known channel")
    result = channel_post.figures(synthetic(), 1.2)
    assert result["s11_5mhz_db"] == pytest.approx(s11(LOADS[5e6]), abs=0.05)
    assert result["s11_10mhz_db"] == pytest.approx(s11(LOADS[10e6]), abs=0.05)
    assert result["s11_20mhz_db"] == pytest.approx(s11(LOADS[20e6]), abs=0.05)
    assert result["reflection_200mhz_db"] == pytest.approx(s11(LOADS[200e6]), abs=0.05)
    # the image adds to I alone, 1 % at 40 dB
    assert result["gain_5mhz_db"] == pytest.approx(30.0 + 20 * math.log10(1.01), abs=0.02)
    assert result["gain_20mhz_rel_db"] == pytest.approx(-3.0 - 20 * math.log10(1.01), abs=0.02)
    assert result["sideband_rejection_db"] == pytest.approx(40.0, abs=0.2)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-3)
    assert result["blocker_drop_db"] == pytest.approx(0.5, abs=0.02)


def test_match_across_the_band():
    print("checking S11 at 5, 10 and 20 MHz with the loads in both orders")
    forward = channel_post.figures(synthetic(z_load={5e6: 50 + 5j, 10e6: 25.0, 20e6: 100.0, 200e6: 10.0}), 1.2)
    backward = channel_post.figures(synthetic(z_load={5e6: 100.0, 10e6: 25.0, 20e6: 50 + 5j, 200e6: 10.0}), 1.2)
    assert forward["s11_5mhz_db"] == pytest.approx(s11(50 + 5j), abs=0.05)
    assert forward["s11_20mhz_db"] == pytest.approx(s11(100.0), abs=0.05)
    assert backward["s11_5mhz_db"] == pytest.approx(s11(100.0), abs=0.05)
    assert backward["s11_20mhz_db"] == pytest.approx(s11(50 + 5j), abs=0.05)
    # 25 ohm reflects a third, -9.54 dB
    assert forward["s11_10mhz_db"] == pytest.approx(-9.542, abs=0.05)
    assert backward["s11_10mhz_db"] == pytest.approx(-9.542, abs=0.05)


def test_missing_tone():
    print("checking that a run without the 10 MHz tone fails")
    with pytest.raises(channel_post.PostError, match="1.010 GHz"):
        channel_post.figures(synthetic(offsets=(5e6, 20e6, 200e6)), 1.2)


def test_image_and_gain_signs():
    print("checking that a swapped sideband and an expansion read negative")
    result = channel_post.figures(synthetic(image_db=-40.0, drop_db=-0.7), 1.2)
    assert result["sideband_rejection_db"] == pytest.approx(-40.0, abs=0.2)
    assert result["blocker_drop_db"] == pytest.approx(-0.7, abs=0.02)


def test_reflective_load():
    print("checking a 10 ohm load")
    result = channel_post.figures(synthetic(z_load=10.0), 1.2)
    assert result["reflection_200mhz_db"] == pytest.approx(20 * math.log10(40 / 60), abs=0.05)


def test_file_round_trip(tmp_path):
    print("checking the table reader")
    write(tmp_path / "channel.txt", synthetic())
    table = channel_post.read_table(tmp_path / "channel.txt")
    assert channel_post.figures(table, 1.2)["gain_5mhz_db"] == pytest.approx(30.086, abs=0.02)


def test_missing_file(tmp_path):
    print("checking a missing table")
    with pytest.raises(OSError):
        channel_post.read_table(tmp_path / "channel.txt")


def test_garbled_file(tmp_path):
    print("checking a garbled table")
    path = tmp_path / "channel.txt"
    path.write_text(" ".join(channel_post.COLUMNS) + "\n1 2 3\nnot numbers\n")
    with pytest.raises((channel_post.PostError, ValueError)):
        channel_post.read_table(path)


def test_wrong_columns(tmp_path):
    print("checking a table with other columns")
    path = tmp_path / "channel.txt"
    path.write_text("time v(rf)\n0 1\n")
    with pytest.raises(channel_post.PostError):
        channel_post.read_table(path)


def test_short_run():
    print("checking a run that ends before the second window")
    table = synthetic()
    short = {name: column[:30000] for name, column in table.items()}
    with pytest.raises(channel_post.PostError):
        channel_post.figures(short, 1.2)


def lower_side(gain_db=31.0, rel20_db=-3.5, image_db=30.0, offsets=(-5e6, -10e6, -20e6), loads=LOADS_BELOW):
    """Waveforms of tones below the LO, wanted at negative frequency in I + jQ."""
    t = np.arange(0.0, 260e-9 + STEP / 2, STEP)
    emf, v_rf, i_rf = antenna_port(t, offsets, loads)
    antenna = EMF / 2
    g5 = 10 ** (gain_db / 20) * antenna
    g20 = 10 ** ((gain_db + rel20_db) / 20) * antenna
    image = 10 ** (-image_db / 20)
    w5, w20 = 2 * math.pi * 5e6, 2 * math.pi * 20e6
    complex_out = g5 * (np.exp(-1j * w5 * t) + image * np.exp(1j * w5 * t)) + g20 * np.exp(-1j * w20 * t)
    columns = [t, emf, v_rf, i_rf, 0.6 + complex_out.real / 2, 0.6 - complex_out.real / 2,
               0.6 + complex_out.imag / 2, 0.6 - complex_out.imag / 2, np.full_like(t, -5e-3)]
    return {name: column for name, column in zip(channel_post.COLUMNS, columns)}


def test_lower_side():
    print("checking tones below the LO")
    result = channel_post.lower_figures(lower_side())
    image = 10 ** (-30 / 20)
    assert result["s11_lsb_5mhz_db"] == pytest.approx(s11(LOADS_BELOW[-5e6]), abs=0.05)
    assert result["s11_lsb_10mhz_db"] == pytest.approx(s11(LOADS_BELOW[-10e6]), abs=0.05)
    assert result["s11_lsb_20mhz_db"] == pytest.approx(s11(LOADS_BELOW[-20e6]), abs=0.05)
    assert result["gain_lsb_5mhz_db"] == pytest.approx(31.0 + 20 * math.log10(1 + image), abs=0.02)
    assert result["gain_lsb_20mhz_rel_db"] == pytest.approx(-3.5 - 20 * math.log10(1 + image), abs=0.02)
    assert result["sideband_rejection_lsb_db"] == pytest.approx(30.0, abs=0.2)


def test_lower_side_read_as_upper():
    print("checking that upper-side analysis of lower tones shows the image")
    # drive the upper tones at the antenna as well, so that every tone read is there
    table = lower_side(offsets=(-5e6, -10e6, -20e6, 5e6, 10e6, 20e6, 200e6), loads={**LOADS_BELOW, **LOADS})
    result = channel_post.window_figures(table, 60e-9)
    assert result["sideband"] == pytest.approx(-30.0, abs=0.2)


def test_lower_side_missing_tone():
    print("checking that a lower run without the -10 MHz tone fails")
    with pytest.raises(channel_post.PostError, match="0.990 GHz"):
        channel_post.lower_figures(lower_side(offsets=(-5e6, -20e6)))
