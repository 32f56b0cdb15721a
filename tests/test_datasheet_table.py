"""Datasheet table on known values."""

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_corner_values_and_misses(tmp_path):
    print("checking one row at two corners, one of them missed")
    values = datasheet_table.read_values(write(tmp_path, "gain,tt,32.05,dB,schematic\ngain,slow_hot,29.5,dB,schematic\n"))
    row = {"name": "gain", "figure": "channel.gain_5mhz_db", "min": 30, "unit": "dB"}
    table = datasheet_table.build([("c", [row])], [("run", "c", values)])
    text = "\n".join(table)
    assert "     - 32.0\n" in text + "\n"
    assert "29.5 (missed)" in text
    assert "schematic, extracted mixer_core" in text


def test_trim_source_names_its_stand_ins():
    print("checking that the trim row names the stand-ins of its testbench")
    row = {"name": "trim_lsb", "figure": "trim.lsb_mv", "max": 4}
    assert "stand-ins for the bias and the recombiner" in datasheet_table.source(row, {"schematic"})
    row = {"name": "lna_gain", "figure": "lna.a0", "min": 6}
    assert datasheet_table.source(row, {"schematic"}) == "schematic"


def test_samples_range_both_orders(tmp_path):
    print("checking the range and miss count of samples given in both orders")
    row = {"name": "offset", "figure": "offset.offset_after_mv", "max": 10}
    for order in ("3.1,18.4", "18.4,3.1"):
        lines = "".join(f"offset,tt sample {k},{v},mV,schematic\n" for k, v in enumerate(order.split(",")))
        values = datasheet_table.read_values(write(tmp_path, lines))
        assert datasheet_table.cell_text(row, values["offset"]["tt"]) == "3.1 to 18.4 over 2 samples, 1 missed"


def test_limits():
    print("checking the limit wording")
    assert datasheet_table.limit_text({"min": -4, "max": -2}) == "-4 to -2"
    assert datasheet_table.limit_text({"max": 5, "stretch": True}) == "at most 5 (stretch)"
    assert not datasheet_table.meets({"min": 0}, -0.01)


def test_missing_and_garbled(tmp_path):
    print("checking that a missing file, a bad value and a bad corner fail")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "gain,tt,abc,dB,schematic\n"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "gain,nowhere,1,dB,schematic\n"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.splice("no markers", [], "x")


def test_runs_merge_by_corner(tmp_path):
    print("checking that a later run replaces only the corners it holds")
    first = tmp_path / "first.csv"
    first.write_text(HEADER + "gain,tt,31.2,dB,schematic\ngain,fast_cold,32.4,dB,schematic\n")
    second = tmp_path / "second.csv"
    second.write_text(HEADER + "gain,fast_cold,33.5,dB,schematic\n")
    row = {"name": "gain", "figure": "channel.gain_5mhz_db", "min": 30}
    runs = [("one", "c", datasheet_table.read_values(first)), ("two", "c", datasheet_table.read_values(second))]
    text = "\n".join(datasheet_table.build([("c", [row])], runs))
    assert "     - 31.2" in text and "     - 33.5" in text and "32.4" not in text
    assert "     - one, two" in text
    runs.append(("three", "c", datasheet_table.read_values(first)))
    replaced = "\n".join(datasheet_table.build([("c", [row])], runs))
    assert replaced.rstrip().endswith("- three")
