"""RF bench figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402
import rf  # noqa: E402

PERIOD = harvest.PERIOD


def trial(volts, surplus, pg=True):
    """A held trial: VOUT flat at its voltage over 300 cycles, PG high or low."""
    stop = 300 * PERIOD
    time = np.linspace(0, stop, 3001)
    vout = np.full_like(time, volts)
    return {"volts": volts, "surplus": surplus, "stop": stop,
            "waves": {"time": time, "v(vout)": vout, "v(pg)": vout if pg else 0 * vout}}


def allowed(volts):
    return 1e-6


def test_pce_counts_a_surplus_with_its_sign():
    print("rf figures: 1.2 V into 33 kohm, 100 uW available, surplus +0.5 uA and -0.5 uA")
    load = 1.2 ** 2 / 33e3
    for surplus in (0.5e-6, -0.5e-6):
        best, figures = rf.balanced_figures([trial(1.2, surplus)], allowed, PERIOD, 33e3, 0.0, 100e-6)
        assert figures["pce_pct"] == pytest.approx(100 * (load + 1.2 * surplus) / 100e-6)
        assert figures["vout_v"] == pytest.approx(1.2)
        assert figures["pg_high"] == 1
    assert figures["pce_pct"] == pytest.approx(43.04, abs=0.01)


def test_the_trial_nearest_the_balance_wins_in_both_orders():
    near, far = trial(1.21, -0.1e-6), trial(1.19, 0.8e-6, pg=False)
    for trials in ([near, far], [far, near]):
        best, figures = rf.balanced_figures(trials, allowed, PERIOD, 1e12, 3e-6, 40e-6)
        assert best is near
        assert figures["vout_v"] == pytest.approx(1.21)
        assert figures["pg_high"] == 1


def test_no_trial_within_the_allowed_current_gives_no_figure():
    assert rf.balanced_figures([trial(1.2, 2e-6), trial(1.1, -3e-6)], allowed, PERIOD, 33e3, 0.0, 100e-6) is None
    assert rf.balanced_figures([], allowed, PERIOD, 33e3, 0.0, 100e-6) is None


def test_a_garbled_trial_fails():
    broken = trial(1.2, 0.0)
    del broken["waves"]["v(vout)"]
    with pytest.raises(KeyError):
        rf.balanced_figures([broken], allowed, PERIOD, 33e3, 0.0, 100e-6)
    short = trial(1.2, 0.0)
    short["stop"] = 400 * PERIOD
    with pytest.raises(harvest.BenchError):
        rf.balanced_figures([short], allowed, PERIOD, 33e3, 0.0, 100e-6)
