# ==========================================================
# test_datasheet.py  results table from a run's values
# ==========================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))

import datasheet
from datasheet import DatasheetError, results, values_of


def write(folder, config, lines):
    path = folder / config / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def line_of(text, config, row):
    return next(line for line in text.split("\n") if line.split()[:2] == [config, row])


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_min_typical_max_in_either_order(tmp_path, order):
    values = {"tt": "45.2", "slow_hot": "42.3"}
    write(tmp_path, "iron_delta", [f"sndr,{where},{values[where]},dB,configured" for where in order])
    write(tmp_path, "qcore", ["decision_time,tt,0.665,ns,layout", "decision_time,slow_cold,1.257,ns,layout"])
    text = results("test run", str(tmp_path))
    cells = line_of(text, "iron_delta", "sndr").split()
    assert cells[cells.index("sndr") + 4:cells.index("sndr") + 8] == ["42.3", "45.2", "45.2", "met"]


def test_a_max_row_missed_by_its_largest_value(tmp_path):
    write(tmp_path, "iron_delta", ["power,tt,4.9,mW,configured"])
    write(tmp_path, "qcore", ["decision_time,tt,0.665,ns,layout", "decision_time,slow_cold,1.257,ns,layout"])
    cells = line_of(results("test run", str(tmp_path)), "qcore", "decision_time").split()
    assert "missed" in cells and "1.257" in cells


def test_unmeasured_row_is_said(tmp_path):
    write(tmp_path, "iron_delta", ["power,tt,4.9,mW,configured"])
    write(tmp_path, "qcore", ["decision_time,tt,0.665,ns,layout"])
    assert "not measured" in line_of(results("test run", str(tmp_path)), "iron_delta", "model_sndr")


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        values_of(str(tmp_path / "none.csv"))
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\npower,tt,four,mW,configured\n")
    with pytest.raises(DatasheetError):
        values_of(str(bad))
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError):
        values_of(str(empty))
