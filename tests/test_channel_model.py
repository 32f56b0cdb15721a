"""Real-number channel model against hand formulas at known parameter sets."""

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
N = 8
RS = 50.0
GAMMA = N / math.pi ** 2 * math.sin(math.pi / N) ** 2
SINC = math.sin(math.pi / N) / (math.pi / N)
OFFSETS = (1e6, 2e6, 5e6, 10e6, 20e6, 40e6, 60e6)
FLAT = 1e15
TINY = 1e-40


def base(rsw=3.0, a0=7.0, a0_x=9.0, rf=4000.0, rx=1e12, g_rec=1.6, w_half=0.7, temp_c=27.0):
    """A channel with flat gains, no capacitance and no overlap loss."""
    rsh = N * GAMMA / (1 - N * GAMMA) * (RS + rsw)
    ideal = GAMMA / (rsh * (rsw + RS) / (rsh + rsw + RS))
    values = {
        "a0_fb": a0, "fp_fb": FLAT, "a0_x": a0_x, "fp_x": FLAT, "rf": rf, "rx": rx, "c_lna": 0.0,
        "c_bb": 0.0, "c_rf": 0.0, "rsw": rsw, "bank_y_re": ideal, "bank_y_im": 0.0,
        "g_rec": g_rec, "w_half": w_half, "f_out": FLAT,
        "lna_x_a1": -a0_x, "lna_x_a3": 0.0, "lna_fb_a1": -a0, "lna_fb_a3": 0.0, "rec_a1": g_rec, "rec_a3": 0.0,
        "temp_c": temp_c,
    }
    for k, offset in enumerate(OFFSETS):
        values[f"noise_f{k}"] = offset
        values[f"noise_lna{k}"] = TINY
        values[f"noise_rec{k}"] = TINY
    return values


def hand_channel(values, df):
    """Input impedance and antenna-to-I gain from the plan's equations, written independently."""
    a_fb = values["a0_fb"] / (1 + 1j * df / values["fp_fb"])
    a_x = values["a0_x"] / (1 + 1j * df / values["fp_x"])
    y_bb = (1 + a_fb) / values["rf"] + (1 - 1j * a_fb) / values["rx"]
    rsh = N * GAMMA / (1 - N * GAMMA) * (RS + values["rsw"])
    z_bank = GAMMA / y_bb
    z_m = z_bank * rsh / (z_bank + rsh)
    z_in = values["rsw"] + z_m
    v_bb = z_m / (z_in + RS) / SINC
    out = v_bb * a_x * 2 * (1 + math.sqrt(2) * values["w_half"]) * values["g_rec"]
    return z_in, 20 * math.log10(abs(2 * out)), v_bb


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("compiling the model")
    path = tmp_path_factory.mktemp("model") / "channel_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "channel.sv")], check=True)
    return path


def run_model(binary, folder, values, extra=()):
    params = folder / "params.txt"
    params.write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={folder / 'model'}", *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_gain_and_match_of_a_flat_channel(binary, tmp_path):
    print("gain and S11 of a channel with flat gains")
    values = base()
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode == 0, result.stdout
    z_in, gain_db, _ = hand_channel(values, 5e6)
    s11 = 20 * math.log10(abs((z_in - RS) / (z_in + RS)))
    assert figures["model_gain_5mhz_db"] == pytest.approx(gain_db, abs=0.005)
    assert figures["model_gain_lsb_5mhz_db"] == pytest.approx(gain_db, abs=0.005)
    assert figures["model_s11_5mhz_db"] == pytest.approx(s11, abs=0.01)
    assert figures["model_gain_20mhz_rel_db"] == pytest.approx(0.0, abs=0.005)


def test_cross_feedback_sign(binary, tmp_path):
    print("S11 with the cross feedback and an LNA pole, both sides of the LO")
    values = base(rx=6000.0)
    values["fp_fb"] = 30e6
    values["fp_x"] = 30e6
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode == 0, result.stdout
    for side, name in ((1, "model_s11_5mhz_db"), (-1, "model_s11_lsb_5mhz_db")):
        z_in, _, _ = hand_channel(values, side * 5e6)
        s11 = 20 * math.log10(abs((z_in - RS) / (z_in + RS)))
        assert figures[name] == pytest.approx(s11, abs=0.01)
    # the two sides differ, so a swapped sign on Rx would show
    assert abs(figures["model_s11_5mhz_db"] - figures["model_s11_lsb_5mhz_db"]) > 0.5


def test_noise_of_the_bank_alone(binary, tmp_path):
    print("noise estimate with only the harmonic folding of the bank")
    values = base(rsw=0.0, temp_c=290.0 - 273.15)
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode == 0, result.stdout
    rsh = N * GAMMA / (1 - N * GAMMA) * RS
    assert figures["model_nf_estimate_5mhz_db"] == pytest.approx(10 * math.log10(1 + RS / rsh), abs=0.002)

    # a recombiner as loud as the source term at the output adds 3 dB to it
    z_in, gain_db, _ = hand_channel(values, 5e6)
    source = 2 * 10 ** (gain_db / 10) / 4 * 4 * 1.380649e-23 * 290.0 * RS
    for k in range(len(OFFSETS)):
        values[f"noise_rec{k}"] = source
    result, figures = run_model(binary, tmp_path, values)
    assert figures["model_nf_estimate_5mhz_db"] == pytest.approx(10 * math.log10(2 + RS / rsh), abs=0.002)


def test_blocker_compression_of_the_lna(binary, tmp_path):
    print("B1dB with a cubic in the LNA's forward gain only")
    values = base()
    values["lna_x_a3"] = 800.0
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode == 0, result.stdout
    _, _, v_bb = hand_channel(values, 200e6)
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / (1.5 * 800.0 / values["a0_x"]))
    emf = amplitude / abs(v_bb)
    expected = 10 * math.log10(emf ** 2 / (8 * RS) / 1e-3)
    assert figures["model_b1db_200mhz_dbm"] == pytest.approx(expected, abs=0.02)


def test_missing_or_repeated_parameter_fails(binary, tmp_path):
    print("a missing or repeated parameter stops the model")
    values = base()
    del values["c_rf"]
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode != 0 and "model_gain_5mhz_db" not in figures

    params = tmp_path / "twice.txt"
    params.write_text("".join(f"{name} {value:.12g}\n" for name, value in base().items()) + "rf 3000\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={tmp_path / 'model'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "model_gain_5mhz_db" not in result.stdout

    result = subprocess.run(["vvp", "-n", str(binary), f"+params={tmp_path / 'absent.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def hand_noise_parts(values, df):
    """Parts of the noise factor of a channel with flat gains and no capacitance, at T0."""
    boltzmann = 1.380649e-23
    rsw = values["rsw"]
    rsh = N * GAMMA / (1 - N * GAMMA) * (RS + rsw)
    ideal = GAMMA / (rsh * (rsw + RS) / (rsh + rsw + RS))
    overlap = values["bank_y_re"] - ideal
    a_fb = values["a0_fb"]
    y_node = (1 + a_fb) / values["rf"] + (1 - 1j * a_fb) / values["rx"] + overlap
    y_total = y_node + ideal

    # source EMF to I, through the bank with the overlap loss on every node
    z_bank = GAMMA / y_node
    z_m = z_bank * rsh / (z_bank + rsh)
    emf_to_i = z_m / (rsw + z_m + RS) / SINC * values["a0_x"] * 2 * (1 + math.sqrt(2) * values["w_half"]) \
        * values["g_rec"]
    # the source EMF in I + jQ, two-sided at +df
    source = 2 * abs(emf_to_i) ** 2 * 4 * boltzmann * 290.0 * RS

    # one current at each node, through x and the recombiner weights of the table
    weights = 4 * 1.0 + 4 * 2 * values["w_half"] ** 2
    to_output = (values["a0_x"] * values["g_rec"]) ** 2 / abs(y_total) ** 2 / 2
    lna = weights * to_output * values["noise_lna2"] / source
    overlap_part = weights * to_output * 4 * boltzmann * 290.0 * overlap / source
    return {
        "switch": rsw / RS,
        "folding": (RS + rsw) ** 2 / (rsh * RS),
        "lna": lna,
        "overlap": overlap_part,
        "recombiner": values["noise_rec2"] / source,
    }


def test_noise_parts(binary, tmp_path):
    print("noise parts of a flat channel with every source of noise, and their sum")
    values = base(rsw=3.0, rx=8000.0, temp_c=290.0 - 273.15)
    rsh = N * GAMMA / (1 - N * GAMMA) * (RS + 3.0)
    values["bank_y_re"] = GAMMA / (rsh * (3.0 + RS) / (rsh + 3.0 + RS)) + 1 / 600.0
    for k in range(len(OFFSETS)):
        values[f"noise_lna{k}"] = (12e-12) ** 2
        values[f"noise_rec{k}"] = (15e-9) ** 2
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode == 0, result.stdout

    expected = hand_noise_parts({**values, "noise_lna2": (12e-12) ** 2, "noise_rec2": (15e-9) ** 2}, 5e6)
    for name, value in expected.items():
        print(f"  {name}: model {figures[f'model_nf_{name}_5mhz']:.6f}, hand {value:.6f}")
        assert figures[f"model_nf_{name}_5mhz"] == pytest.approx(value, rel=2e-3)
    assert expected["switch"] == pytest.approx(0.06)

    # the parts add up to the printed noise factor and figure
    total = 1 + sum(figures[f"model_nf_{name}_5mhz"] for name in expected)
    assert total == pytest.approx(figures["model_nf_factor_5mhz"], abs=1e-5)
    assert 10 * math.log10(total) == pytest.approx(figures["model_nf_estimate_5mhz_db"], abs=1e-4)


def test_match_at_the_channel_edges(binary, tmp_path):
    print("S11 at +/-10 and +/-20 MHz with the cross feedback and an LNA pole")
    values = base(rx=6000.0)
    values["fp_fb"] = 30e6
    values["fp_x"] = 30e6
    values["c_bb"] = 40e-12
    result, figures = run_model(binary, tmp_path, values)
    assert result.returncode == 0, result.stdout
    # C_rf is zero here, so the hand chain holds once Cbb enters the node
    for df, name in ((10e6, "model_s11_10mhz_db"), (-10e6, "model_s11_lsb_10mhz_db"),
                     (20e6, "model_s11_20mhz_db"), (-20e6, "model_s11_lsb_20mhz_db")):
        a_fb = values["a0_fb"] / (1 + 1j * df / values["fp_fb"])
        y_bb = (1 + a_fb) / values["rf"] + (1 - 1j * a_fb) / values["rx"] + 2j * math.pi * df * values["c_bb"]
        rsh = N * GAMMA / (1 - N * GAMMA) * (RS + values["rsw"])
        z_bank = GAMMA / y_bb
        z_in = values["rsw"] + z_bank * rsh / (z_bank + rsh)
        expected = 20 * math.log10(abs((z_in - RS) / (z_in + RS)))
        print(f"  {df / 1e6:+.0f} MHz: model {figures[name]:.4f} dB, hand {expected:.4f} dB")
        assert figures[name] == pytest.approx(expected, abs=0.01)
    # the sides differ, so a swapped offset would show
    assert abs(figures["model_s11_10mhz_db"] - figures["model_s11_lsb_10mhz_db"]) > 0.5
    assert abs(figures["model_s11_20mhz_db"] - figures["model_s11_lsb_20mhz_db"]) > 0.1
