"""Match tuning measurements"""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tune_match  # noqa: E402

OMEGA = 2 * math.pi * tune_match.FREQUENCY


def seen_by_antenna(l_total, c_shunt, rin, cin):
    chip = 1 / (1 / rin + 1j * OMEGA * (cin + c_shunt))
    return 1j * OMEGA * l_total + 2 * tune_match.leg_resistance(l_total) + chip


@pytest.mark.parametrize("rin, cin", [(2500.0, 0.2e-12), (4680.0, 0.133e-12), (1200.0, 0.05e-12)])
def test_l_match_presents_the_antenna_resistance(rin, cin):
    l_total, c_shunt = tune_match.l_match(rin, cin)
    assert seen_by_antenna(l_total, c_shunt, rin, cin) == pytest.approx(complex(tune_match.ANTENNA_OHM, 0), abs=0.5)


def test_l_match_known_values():
    l_total, c_shunt = tune_match.l_match(2500.0, 0.2e-12)
    # Q of 6.21 solves 2500 / (1 + Q^2) x (1 + Q / 40) = 73 ohm
    assert l_total == pytest.approx(68.3e-9, rel=0.02)
    assert c_shunt == pytest.approx(0.232e-12, rel=0.02)


def test_coil_resistance_per_leg():
    assert tune_match.leg_resistance(96.86e-9) == pytest.approx(6.96, abs=0.01)


def fundamentals(conductance, susceptance):
    """Coefficients of v = cos(wt) and i = G cos(wt) - B sin(wt), as the tuning decks measure them."""
    return {"vcos": 0.5, "vsin": 0.0, "icos": conductance / 2, "isin": -susceptance / 2,
            "vout": 1.0, "istore": 0.0, "pin": 60e-6}


def test_pin_admittance_known_answer():
    result = tune_match.figures(fundamentals(1 / 4680.0, OMEGA * 0.133e-12))
    assert result["rin"] == pytest.approx(4680.0)
    assert result["cin"] == pytest.approx(0.133e-12)
    assert result["pce"] == pytest.approx(100 * (1.0 / 33e3) / 1e-4)


def test_inductive_pin_reads_negative_capacitance():
    assert tune_match.figures(fundamentals(1 / 4680.0, -OMEGA * 0.133e-12))["cin"] < 0


def test_missing_measure_fails():
    values = fundamentals(1e-4, 1e-4)
    del values["isin"]
    with pytest.raises(KeyError):
        tune_match.figures(values)
