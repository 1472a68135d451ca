"""Wake bench measurements"""

import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402
import wake  # noqa: E402


def run_of(level, pg_level=None, span=3e-6, ripple=0.02):
    """A regulated run: VOUT at a level with carrier ripple, PG at a level (VOUT when None)."""
    time = np.arange(0, span, harvest.PERIOD / 20)
    vout = level(time) + ripple * np.sin(2 * np.pi * time / harvest.PERIOD)
    pg = vout.copy() if pg_level is None else pg_level(time)
    return {"time": time, "v(vout)": vout, "v(pg)": pg}


def test_settled_in_the_band_with_pg_high():
    print("settled: 1.23 V with 20 mV of carrier ripple, PG at VOUT")
    awake, summary = wake.settled(run_of(lambda time: np.full_like(time, 1.23)))
    assert awake == 1
    assert "1.2300 to 1.2300 V" in summary


def test_settled_fails_on_one_mean_above_the_band_early_in_the_span():
    print("settled: one bump to 1.28 V at 1.2 us, 0.8 us into the span")
    bump = lambda time: 1.23 + 0.05 * np.exp(-((time - 1.2e-6) / 20e-9) ** 2)  # noqa: E731
    awake, summary = wake.settled(run_of(bump))
    assert awake == 0
    assert "1.2300 to 1.2800 V" in summary


def test_settled_fails_on_one_mean_below_the_band():
    dip = lambda time: 1.23 - 0.12 * np.exp(-((time - 1.5e-6) / 20e-9) ** 2)  # noqa: E731
    assert wake.settled(run_of(dip))[0] == 0


def test_settled_ignores_what_lies_before_the_span():
    early = lambda time: np.where(time < 0.8e-6, 1.5, 1.23)  # noqa: E731
    assert wake.settled(run_of(early))[0] == 1


def test_settled_fails_on_pg_low_for_a_moment():
    glitch = lambda time: np.where(np.abs(time - 2.5e-6) < 5e-9, 0.0, 1.23)  # noqa: E731
    awake, summary = wake.settled(run_of(lambda time: np.full_like(time, 1.23), pg_level=glitch))
    assert awake == 0
    assert "PG low" in summary


def test_settled_refuses_a_short_or_garbled_run():
    with pytest.raises(harvest.BenchError, match="shorter"):
        wake.settled(run_of(lambda time: np.full_like(time, 1.23), span=1e-6))
    waves = run_of(lambda time: np.full_like(time, 1.23))
    waves["v(vout)"][-5] = np.nan
    with pytest.raises(harvest.BenchError):
        wake.settled(waves)


def test_end_state_takes_the_last_sample_of_each_node():
    waves = {"time": np.array([0.0, 1.0]), "v(vout)": np.array([1.2, 0.4]), "v(xdut.xrect.v1)": np.array([0.4, 0.13]),
             "i(vhold)": np.array([1.0, 2.0])}
    assert wake.end_state(waves) == {"vout": 0.4, "xdut.xrect.v1": 0.13}


def test_end_state_refuses_a_garbled_wave():
    with pytest.raises(harvest.BenchError):
        wake.end_state({"time": np.array([0.0, 1.0]), "v(vout)": np.array([1.2, np.nan])})
    with pytest.raises(harvest.BenchError):
        wake.end_state({"time": np.array([0.0, 1.0])})


def test_excursion_picks_the_worst_node_in_both_orders():
    print("excursion: one node 0.4 V below VSS, one 0.2 V above VOUT")
    time = np.linspace(0, 1e-6, 11)
    vout = np.full(11, 1.2)
    below = np.zeros(11)
    below[3] = -0.4
    above = np.full(11, 0.6)
    above[7] = 1.4
    for order in ([("s", below), ("k13", above)], [("k13", above), ("s", below)]):
        waves = {"time": time, "v(vout)": vout, **{f"v(xdut.xlim.xclamp.{name})": wave for name, wave in order}}
        assert wake.excursion(waves) == (pytest.approx(0.4), "xdut.xlim.xclamp.s")
    waves = {"time": time, "v(vout)": vout, "v(xdut.xlim.g)": above}
    assert wake.excursion(waves) == (pytest.approx(0.2), "xdut.xlim.g")


def test_excursion_within_the_rails_is_negative():
    time = np.linspace(0, 1e-6, 11)
    waves = {"time": time, "v(vout)": np.full(11, 1.2), "v(xdut.xlim.tap)": np.full(11, 0.6), "v(xdut.ok)": np.full(11, 2.0)}
    assert wake.excursion(waves) == (pytest.approx(-0.6), "xdut.xlim.tap")


def test_excursion_refuses_missing_or_garbled_nodes():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(harvest.BenchError, match="no node"):
        wake.excursion({"time": time, "v(vout)": np.full(11, 1.2)})
    with pytest.raises(harvest.BenchError, match="garbled"):
        wake.excursion({"time": time, "v(vout)": np.full(11, 1.2), "v(xdut.xlim.g)": np.full(10, 0.5)})


def test_cases_are_chosen_by_name():
    assert wake.cases_of("sag0.1,rest") == ["sag0.1", "rest"]
    with pytest.raises(argparse.ArgumentTypeError):
        wake.cases_of("sag0.2")
    with pytest.raises(argparse.ArgumentTypeError):
        wake.cases_of(",")
