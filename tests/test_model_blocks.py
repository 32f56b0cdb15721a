"""Model block-run fits on tables with known answers."""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_blocks  # noqa: E402
from model_blocks import BlockError  # noqa: E402

FREQ = np.logspace(5, 9, 81)


def write_table(path, scale, columns, complex_values):
    names = list(columns)
    header = ["frequency" if complex_values else "v-sweep"]
    data = [np.real(scale)]
    for name in names:
        if complex_values:
            header += [name, name]
            data += [np.real(columns[name]), np.imag(columns[name])]
        else:
            header.append(name)
            data.append(np.asarray(columns[name], dtype=float))
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack(data))


def lna_tables(a0_fb=7.0, fp_fb=33e6, a0_x=9.0, fp_x=38e6, rf=4200.0, rx=6200.0, c_lna=5e-12):
    """AC and noise tables of a path with a known gain, feedback and input capacitance."""
    s = 1j * FREQ / 1.0
    a_fb = a0_fb / (1 + s / fp_fb)
    a_x = a0_x / (1 + s / fp_x)
    y_path = (1 + a_fb) / rf + 1 / rx + 2j * math.pi * FREQ * c_lna
    ac = {"scale": FREQ, "v(bbp)": np.ones_like(s), "v(x)": -a_x, "v(fb)": -a_fb,
          "i(vpin)": y_path, "i(vrx)": np.full_like(s, 1 / rx)}
    noise = {"scale": FREQ, "onoise_spectrum": np.full(len(FREQ), 1e-7), "inoise_spectrum": np.full(len(FREQ), 4.6e-9)}
    return ac, noise


def test_read_wrdata_complex_and_real(tmp_path):
    print("reading complex and real wrdata tables")
    path = tmp_path / "ac.txt"
    write_table(path, FREQ, {"v(x)": 2 - 3j * FREQ / 1e9, "i(vpin)": np.full(len(FREQ), 1e-3 + 2e-4j)}, True)
    table = model_blocks.read_wrdata(path, ["v(x)", "i(vpin)"], True)
    assert table["v(x)"][-1] == pytest.approx(2 - 3j)
    assert table["i(vpin)"][0] == pytest.approx(1e-3 + 2e-4j)

    path = tmp_path / "dc.txt"
    write_table(path, np.linspace(0, 1, 11), {"v(x)": np.linspace(1, 0, 11)}, False)
    table = model_blocks.read_wrdata(path, ["v(x)"], False)
    assert table["v(x)"][0] == pytest.approx(1.0)


def test_read_wrdata_fails_on_missing_garbled_or_nan(tmp_path):
    print("reading missing, garbled and non-finite tables")
    with pytest.raises(BlockError):
        model_blocks.read_wrdata(tmp_path / "absent.txt", ["v(x)"], False)
    path = tmp_path / "wrong.txt"
    write_table(path, FREQ, {"v(y)": np.ones(len(FREQ))}, False)
    with pytest.raises(BlockError):
        model_blocks.read_wrdata(path, ["v(x)"], False)
    path = tmp_path / "garbled.txt"
    path.write_text("v-sweep v(x)\n0.1 0.2\n0.2 abc\n")
    with pytest.raises(BlockError):
        model_blocks.read_wrdata(path, ["v(x)"], False)
    path = tmp_path / "nan.txt"
    path.write_text("v-sweep v(x)\n0.1 0.2\n0.2 nan\n")
    with pytest.raises(BlockError):
        model_blocks.read_wrdata(path, ["v(x)"], False)


def test_pole_frequency_of_one_pole():
    print("finding a 30 MHz pole")
    gain = 7.0 / (1 + 1j * FREQ / 30e6)
    assert model_blocks.pole_frequency(FREQ, gain) == pytest.approx(30e6, rel=0.01)
    gain = 7.0 / (1 + 1j * FREQ / 60e6)
    assert model_blocks.pole_frequency(FREQ, gain) == pytest.approx(60e6, rel=0.01)


def test_pole_frequency_fails_without_a_pole():
    print("a flat gain has no pole")
    with pytest.raises(BlockError):
        model_blocks.pole_frequency(FREQ, np.full(len(FREQ), 7.0))


def test_cubic_fit_known_curve():
    print("fitting a known cubic around an operating point")
    x = np.linspace(0.1, 0.3, 201)
    u = x - 0.2
    y = 0.6 - 9.0 * u + 4.0 * u ** 2 + 800.0 * u ** 3
    a1, a3 = model_blocks.cubic_fit(x, y, 0.2, 0.06)
    assert a1 == pytest.approx(-9.0, rel=1e-6)
    assert a3 == pytest.approx(800.0, rel=1e-6)


def test_cubic_fit_fails_when_the_sweep_is_short():
    print("a sweep that stops short of the fit range fails")
    x = np.linspace(0.2, 0.3, 101)
    with pytest.raises(BlockError):
        model_blocks.cubic_fit(x, x ** 3, 0.2, 0.06)


def test_compression_amplitude():
    print("1 dB compression amplitude of a cubic")
    amplitude = model_blocks.compression_amplitude(2.0, -2.0)
    assert 1 + 1.5 * (-1.0) * amplitude ** 2 == pytest.approx(10 ** (-1 / 20))
    assert model_blocks.compression_amplitude(-9.0, 800.0) == pytest.approx(
        math.sqrt((1 - 10 ** (-1 / 20)) / (1.5 * 800 / 9)))
    assert model_blocks.compression_amplitude(1.0, 0.5) is None


def test_lna_parameters_recover_the_path():
    print("recovering A0, poles, Rf, Rx and input capacitance of a known path")
    ac, noise = lna_tables()
    lna = model_blocks.lna_parameters(ac, noise)
    assert lna["a0_fb"] == pytest.approx(7.0, rel=0.002)
    assert lna["a0_x"] == pytest.approx(9.0, rel=0.002)
    assert lna["fp_fb"] == pytest.approx(33e6, rel=0.01)
    assert lna["fp_x"] == pytest.approx(38e6, rel=0.01)
    assert lna["rf"] == pytest.approx(4200.0, rel=0.001)
    assert lna["rx"] == pytest.approx(6200.0, rel=0.001)
    assert lna["c_lna"] == pytest.approx(5e-12, rel=0.01)
    assert lna["rin"] == pytest.approx(4200.0 / (1 + 7.0 / abs(1 + 1j * 1e6 / 33e6) ** 2), rel=0.001)
    assert lna["noise_lna"][2] == pytest.approx((4.6e-9 / 460) ** 2)


def test_lna_parameters_fail_on_a_wrong_sign():
    print("a non-inverting path fails")
    ac, noise = lna_tables()
    ac["v(fb)"] = -ac["v(fb)"]
    with pytest.raises(BlockError):
        model_blocks.lna_parameters(ac, noise)
    ac, noise = lna_tables()
    ac["i(vrx)"] = -ac["i(vrx)"]
    with pytest.raises(BlockError):
        model_blocks.lna_parameters(ac, noise)


def test_recombiner_parameters():
    print("recombiner gain, weight ratio and output pole")
    gain = 1.6 / (1 + 1j * FREQ / 115e6)
    one = {"scale": FREQ, "v(x0)": np.full(len(FREQ), 0.5), "v(x4)": np.full(len(FREQ), -0.5),
           "v(out_ip)": -gain / 2, "v(out_in)": gain / 2}
    half = {"scale": FREQ, "v(x1)": np.full(len(FREQ), 0.5), "v(x5)": np.full(len(FREQ), -0.5),
            "v(out_ip)": -0.7 * gain / 2, "v(out_in)": 0.7 * gain / 2}
    noise = {"scale": FREQ, "onoise_spectrum": np.full(len(FREQ), 16e-9)}
    rec = model_blocks.recombiner_parameters(one, half, noise)
    assert rec["g_rec"] == pytest.approx(1.6, rel=0.002)
    assert rec["w_half"] == pytest.approx(0.7, rel=1e-6)
    assert rec["f_out"] == pytest.approx(115e6, rel=0.01)
    assert rec["noise_rec"][0] == pytest.approx(256e-18)


def test_core_parameters():
    print("C_rf and Cbb from known admittances")
    rf_table = {"scale": np.array([1e9]), "v(rf)": np.array([0.5 + 0j]),
                "i(vrf)": np.array([-0.5 * 2j * math.pi * 1e9 * 1.35e-12])}
    freq = np.array([5e6, 10e6, 15e6])
    bb_table = {"scale": freq, "v(bb0)": np.full(3, 0.9 + 0j), "i(vbb0)": -0.9 * 2j * math.pi * freq * 40e-12}
    core = model_blocks.core_parameters(rf_table, bb_table)
    assert core["c_rf"] == pytest.approx(1.35e-12)
    assert core["c_bb"] == pytest.approx(40e-12)
    bb_table["i(vbb0)"] = -bb_table["i(vbb0)"]
    with pytest.raises(BlockError):
        model_blocks.core_parameters(rf_table, bb_table)


def test_bank_admittance_recovers_a_complex_admittance():
    print("bank admittance from the eight node currents")
    for admittance in (4e-3 + 0.8e-3j, 2e-3 - 1.5e-3j):
        currents = [(admittance * model_blocks.BANK_V * cmath.exp(1j * math.pi * k / 4)).real for k in range(8)]
        # a common current on every node belongs to the rf step, not to the pattern
        currents = [current + 2e-3 / 8 for current in currents]
        assert model_blocks.bank_admittance(currents) == pytest.approx(admittance, rel=1e-9)
    levels = model_blocks.bank_levels(0.17)
    assert levels[0] == pytest.approx(0.17 + model_blocks.BANK_V)
    assert levels[2] == pytest.approx(0.17)
    with pytest.raises(BlockError):
        model_blocks.bank_admittance([1e-3] * 7)


def test_switch_resistance():
    print("switch resistance from levels and current")
    assert model_blocks.switch_resistance([0.17] * 8, 0.164, 2e-3) == pytest.approx(3.0)
    with pytest.raises(BlockError):
        model_blocks.switch_resistance([0.17] * 8, 0.175, 2e-3)
    with pytest.raises(BlockError):
        model_blocks.switch_resistance([0.17] * 8, 0.164, -2e-3)


def test_fill_replaces_every_token():
    print("deck tokens")
    assert model_blocks.fill("vb b 0 @BB_DC@", {"BB_DC": 0.17}) == "vb b 0 0.17"
    with pytest.raises(BlockError):
        model_blocks.fill("vb b 0 @BB_DC@ @X_DC@", {"BB_DC": 0.17})
    with pytest.raises(BlockError):
        model_blocks.fill("vb b 0 @BB_DC@", {"BB_DC": 0.17, "X_DC": 0.6})


def test_noise_ratio():
    print("rppd noise against 4kTR")
    resistance = 10e3
    expected = 4 * model_blocks.BOLTZMANN * 300.15 * resistance * 0.25
    assert model_blocks.noise_ratio(resistance, expected, 27.0) == pytest.approx(1.0)
    assert model_blocks.noise_ratio(resistance, 2 * expected, 27.0) == pytest.approx(2.0)
    with pytest.raises(BlockError):
        model_blocks.noise_ratio(resistance, 0.0, 27.0)
