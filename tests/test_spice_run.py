"""Figure parsing and deck assembly of the command testbenches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_run  # noqa: E402


def test_figures_by_prefix():
    print("checking bank figures among meas echoes")
    log = "tr                  =  6.55e-09\ntr = 6.67e-09\nbank_i0 = -3.2e-4\nbank_rf_v = 0.163\n"
    assert spice_run.figures(log, "bank_") == {"bank_i0": -3.2e-4, "bank_rf_v": 0.163}
    with pytest.raises(spice_run.RunError):
        spice_run.figures(log)
    with pytest.raises(spice_run.RunError):
        spice_run.figures(log + "bank_i0 = 1e-4\n", "bank_")


def test_need_fails_on_missing_or_garbled():
    print("checking that a missing, garbled or infinite figure fails")
    values = spice_run.figures("gain = 31.5\nphase = abc\nloss = inf\n")
    assert spice_run.need(values, "gain") == [31.5]
    for name in ("phase", "loss", "nothing"):
        with pytest.raises(spice_run.RunError):
            spice_run.need(values, name)


def test_inline_leaves_out_supplied_cells(tmp_path):
    print("checking that inline keeps the top level and drops the cells signoff supplies")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include circuits/bb_lna.spice\n.include circuits/channel.spice\nvsup vdd 0 1.2\n.end\n")
    text = spice_run.inline(deck)
    assert ".subckt channel" in text
    assert ".subckt bb_lna" not in text
    assert "vsup vdd 0 1.2" in text
    assert not any(line.strip() == ".end" for line in text.splitlines())


def test_corner_needs_signoff(monkeypatch):
    print("checking that a run outside signoff fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice_run.RunError):
        spice_run.corner()
