"""Datasheet row table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))
import rows_table  # noqa: E402

CONFIG = """
[[spec]]
name = "pce"
figure = "rf.pce_pct"
min = 25
unit = "%"
about = "PCE"

[[spec]]
name = "regulation"
figure = "rf.vout_v"
min = 1.14
max = 1.26
unit = "V"
about = "Output"
"""


def test_worst_of_a_lower_bound_is_the_least_in_either_order():
    row = {"min": 25}
    assert rows_table.worst(row, [31.5, 43.4]) == 31.5
    assert rows_table.worst(row, [43.4, 31.5]) == 31.5


def test_worst_of_an_upper_bound_is_the_greatest_in_either_order():
    row = {"max": 1.95}
    assert rows_table.worst(row, [1.2, 1.5]) == 1.5
    assert rows_table.worst(row, [1.5, 1.2]) == 1.5


def test_worst_of_a_band_is_the_end_nearer_its_bound():
    row = {"min": 1.14, "max": 1.26}
    assert rows_table.worst(row, [1.15, 1.2]) == 1.15
    assert rows_table.worst(row, [1.2, 1.25]) == 1.25


def test_table_takes_each_corner(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npce,tt iload=0,43.46,%,schematic\n"
                      "pce,ss_cold iload=0,31.58,%,schematic\nregulation,tt prf_dbm=0,1.229,V,schematic\n"
                      "regulation,tt prf_dbm=-6,1.150,V,schematic\n")
    text = rows_table.table(config, values, "a run")
    assert "| `pce` | PCE | at least 25 % | 43.46 | 31.58 |  |" in text
    assert "| `regulation` | Output | at least 1.14, at most 1.26 V | 1.15 |" in text


def test_garbled_value_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npce,tt,forty,%,schematic\n")
    with pytest.raises(SystemExit):
        rows_table.table(config, values, "a run")


def test_fill_needs_its_markers(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("# Title\n<!-- rows begin -->\nold\n<!-- rows end -->\ntail\n")
    rows_table.fill(document, "rows", "new", "rows_table")
    assert "new" in document.read_text() and "old" not in document.read_text()
    assert document.read_text().endswith("tail\n")
    document.write_text("# Title\n")
    with pytest.raises(SystemExit):
        rows_table.fill(document, "rows", "new", "rows_table")
