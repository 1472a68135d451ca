"""Bias resistor scale for the Python testbenches"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tempco  # noqa: E402

CELLS = """* bias
.param bias_res_scale=1
.subckt bias VDD IBL IBP OK VSS
XRS RS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={190*bias_res_scale}
.ends bias
"""


def test_default_is_replaced_once():
    text = tempco.scaled_cells(CELLS, 1.1817)
    assert ".param bias_res_scale=1.1817\n" in text
    assert ".param bias_res_scale=1\n" not in text
    assert "l={190*bias_res_scale}" in text


def test_scale_below_one_is_kept():
    assert ".param bias_res_scale=0.87052\n" in tempco.scaled_cells(CELLS, 0.87052)


def test_cells_without_the_default_fail():
    with pytest.raises(tempco.TempcoError):
        tempco.scaled_cells(CELLS.replace(".param bias_res_scale=1\n", ""), 1.1)


def test_two_defaults_fail():
    with pytest.raises(tempco.TempcoError):
        tempco.scaled_cells(CELLS + ".param bias_res_scale=1\n", 1.1)


def test_scale_must_be_a_positive_number():
    assert tempco.scale_value("1.1817") == pytest.approx(1.1817)
    for text in [None, "", "1.1x", "nan", "0", "-1.18"]:
        with pytest.raises(tempco.TempcoError):
            tempco.scale_value(text)
