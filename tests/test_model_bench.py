"""Noise parts of the model testbench."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import spice_run  # noqa: E402

PARTS = {"switch": 0.088860, "folding": 0.058573, "lna": 4.996907, "overlap": 0.469692, "recombiner": 0.296430}


def printed(parts=PARTS, factor=None, nf_db=None):
    """Model figures as the model prints them, the factor and nf_db from the parts unless given."""
    if factor is None:
        factor = 1 + sum(parts.values())
    if nf_db is None:
        nf_db = 10 * math.log10(factor)
    figures = {f"model_nf_{name}_5mhz": round(value, 6) for name, value in parts.items()}
    figures["model_nf_factor_5mhz"] = round(factor, 6)
    figures["model_nf_estimate_5mhz_db"] = round(nf_db, 4)
    return figures


def test_parts_add_up():
    print("checking that consistent parts are passed on")
    factor, parts = model_bench.noise_parts(printed())
    assert factor == pytest.approx(6.910462, abs=1e-6)
    assert parts == pytest.approx(PARTS, abs=1e-6)
    assert list(parts) == ["switch", "folding", "lna", "overlap", "recombiner"]


def test_doubled_part_fails():
    print("checking that a part twice its size fails the sum")
    figures = printed()
    figures["model_nf_overlap_5mhz"] *= 2
    with pytest.raises(model_bench.BlockError, match="add up"):
        model_bench.noise_parts(figures)


def test_negative_part_fails():
    print("checking that a part of swapped sign fails")
    parts = dict(PARTS, switch=-0.088860)
    with pytest.raises(model_bench.BlockError, match="switch"):
        model_bench.noise_parts(printed(parts))


def test_factor_against_noise_figure():
    print("checking that a factor which is not the printed noise figure fails")
    with pytest.raises(model_bench.BlockError, match="dB"):
        model_bench.noise_parts(printed(nf_db=8.4951))


def test_missing_part_fails():
    print("checking that a missing part fails")
    figures = printed()
    del figures["model_nf_lna_5mhz"]
    with pytest.raises(spice_run.RunError, match="model_nf_lna_5mhz"):
        model_bench.noise_parts(figures)


def test_garbled_part_fails():
    print("checking that a part that is not a number fails")
    figures = printed()
    figures["model_nf_recombiner_5mhz"] = float("nan")
    with pytest.raises(spice_run.RunError, match="not finite"):
        model_bench.noise_parts(figures)
