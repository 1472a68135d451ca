"""Dropout bench measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dropout  # noqa: E402
import harvest  # noqa: E402

STEPS = np.linspace(0, 0.6, 6001)


def discharge(share_low):
    """VOUT falling from 1.2 to 0.6 V, with PG pulled from VOUT toward zero by share_low(step)."""
    vout = 1.2 - STEPS
    return vout, vout * (1 - share_low(STEPS))


def test_fall_is_read_against_half_of_vout():
    vout, pg = discharge(lambda step: np.clip((step - 0.1) / 0.2, 0, 1))
    assert dropout.single_fall(vout, pg) == pytest.approx(1.0, abs=1e-4)


def test_fall_follows_the_edge():
    vout, pg = discharge(lambda step: np.clip((step - 0.3) / 0.2, 0, 1))
    assert dropout.single_fall(vout, pg) == pytest.approx(0.8, abs=1e-4)


def test_no_single_fall_gives_none():
    vout, pg = discharge(lambda step: np.zeros_like(step))
    assert dropout.single_fall(vout, pg) is None
    vout, pg = discharge(lambda step: np.where((step > 0.1) & (step < 0.2), 1.0, 0.0))
    assert dropout.single_fall(vout, pg) is None
    vout, pg = discharge(lambda step: np.ones_like(step))
    assert dropout.single_fall(vout, pg) is None


@pytest.mark.parametrize("vout, pg, message", [
    ([1.2], [1.2], "two or more"),
    ([1.2, 1.1], [1.2], "equal runs"),
    ([1.2, float("nan")], [1.2, 0.0], "not a number"),
])
def test_garbled_waves_fail(vout, pg, message):
    with pytest.raises(harvest.BenchError, match=message):
        dropout.single_fall(vout, pg)
