"""Loop phase margins on synthetic loop gains with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import loop_post  # noqa: E402

FREQ = np.logspace(1, 10, 181)


def two_pole(a0=100.0, f1=1e3, f2=1e6, sign=1.0):
    """Loop gain a0 / ((1 + jf/f1)(1 + jf/f2)), negative feedback for sign = +1."""
    return sign * a0 / ((1 + 1j * FREQ / f1) * (1 + 1j * FREQ / f2))


def two_pole_margin(a0, f1, f2):
    """Exact crossing and phase margin of the two-pole loop."""
    # |T|^2 = 1 gives a quadratic in x = f^2
    p, q = 1 / f1**2 + 1 / f2**2, 1 / (f1 * f2) ** 2
    x = (-p + math.sqrt(p * p + 4 * q * (a0 * a0 - 1))) / (2 * q)
    fc = math.sqrt(x)
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), fc


def write_loop(path, gain):
    with open(path, "w") as handle:
        handle.write(" frequency t_re t_im\n")
        for f, t in zip(FREQ, gain):
            handle.write(f" {f:.10e} {t.real:.10e} {t.imag:.10e}\n")


def write_run(folder, gains):
    """One table for every mode and each named cut."""
    for mode in loop_post.MODES:
        for cut, gain in gains.items():
            write_loop(folder / f"loop.{mode}.{cut}.dat", gain)


def run_post(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPTS / "loop_post.py")], env=env,
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in:\n{output}")


def test_two_pole_margin_matches_the_exact_answer():
    print("two-pole loop against its exact margin")
    expected, fc = two_pole_margin(100.0, 1e3, 1e6)
    pm, crossing, peak = loop_post.margin(FREQ, two_pole())
    assert pm == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(fc, rel=0.02)
    assert peak == pytest.approx(40.0, abs=0.01)


def test_double_gain_moves_the_margin():
    print("twice the gain must read a lower margin")
    low, _, _ = loop_post.margin(FREQ, two_pole(a0=100.0))
    high, _, _ = loop_post.margin(FREQ, two_pole(a0=200.0))
    assert high < low - 5


def test_inverted_sign_reads_the_supplementary_margin():
    print("positive feedback with the same magnitude")
    normal, _, _ = loop_post.margin(FREQ, two_pole())
    inverted, _, _ = loop_post.margin(FREQ, two_pole(sign=-1.0))
    assert inverted == pytest.approx(180 - normal, abs=0.5)


def test_loop_under_unity_counts_180():
    print("loop gain under 1 has no crossing")
    pm, crossing, peak = loop_post.margin(FREQ, two_pole(a0=0.5))
    assert crossing is None
    assert pm == 180.0
    assert peak == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_loop_above_unity_everywhere_fails():
    print("loop gain above 1 over the whole sweep")
    with pytest.raises(loop_post.PostError):
        loop_post.margin(FREQ, np.full(FREQ.shape, 3.0 + 0j))


@pytest.mark.parametrize("order", [("rf0", "rf1"), ("rf1", "rf0")])
def test_lowest_margin_in_either_order(tmp_path, order):
    print(f"worst loop picked with tables in order {order}")
    weak = two_pole(a0=1000.0, f1=1e3, f2=1e5)
    strong = two_pole(a0=10.0)
    write_run(tmp_path, {order[0]: weak, order[1]: strong})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected, _ = two_pole_margin(1000.0, 1e3, 1e5)
    assert figure(result.stdout, "phase_margin_deg") == pytest.approx(expected, abs=0.5)
    assert f"lowest margin in loop receive.{order[0]}" in result.stdout or \
        f"lowest margin in loop park_star.{order[0]}" in result.stdout or \
        f"lowest margin in loop park_open.{order[0]}" in result.stdout


def test_open_loop_peak_is_printed(tmp_path):
    print("loops without crossing print their peak")
    write_run(tmp_path, {"rf0": two_pole(), "rx0": two_pole(a0=0.25)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "peak_gain_no_crossing_db") == pytest.approx(20 * math.log10(0.25), abs=0.01)


def test_empty_folder_fails(tmp_path):
    print("no tables at all")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_missing_mode_fails(tmp_path):
    print("one mode without its tables")
    write_run(tmp_path, {"rf0": two_pole()})
    (tmp_path / "loop.park_open.rf0.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_garbled_table_fails(tmp_path):
    print("a table with text in place of numbers")
    write_run(tmp_path, {"rf0": two_pole()})
    (tmp_path / "loop.receive.rf0.dat").write_text(" frequency t_re t_im\n 1e4 nan-ish 0\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_missing_folder_variable_fails():
    print("SIGNOFF_DIR not set")
    result = subprocess.run([sys.executable, str(SCRIPTS / "loop_post.py")], env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
