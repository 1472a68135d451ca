"""Limiter regulation bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402
import limreg  # noqa: E402

PERIOD = harvest.PERIOD


def run(vout_of, boost_of, pg=1.0, ok=1.0):
    time = np.linspace(0, 550 * PERIOD, 550 * 20 + 1)
    vout = vout_of(time) + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    return time, vout, pg * vout, ok * vout, boost_of(time)


def test_settled_level_and_boost_current():
    print("limreg: 1.235 V with ripple, boost decaying from 20 uA to 0.3 uA")
    found, summary = limreg.settled_figures(*run(lambda time: np.full_like(time, 1.235),
                                                  lambda time: 0.3e-6 + 20e-6 * np.exp(-time / 20e-9)))
    level, boost = found
    assert level == pytest.approx(1.235, abs=1e-4)
    assert boost == pytest.approx(0.3e-6, rel=0.01)


def test_negative_boost_current_keeps_its_sign():
    level, boost = limreg.settled_figures(*run(lambda time: np.full_like(time, 1.235),
                                                lambda time: np.full_like(time, -2e-9)))[0]
    assert boost == pytest.approx(-2e-9)


def test_a_drifting_store_gives_no_figure():
    found, summary = limreg.settled_figures(*run(lambda time: 1.22 + 0.05 * time / time[-1], lambda time: 0 * time))
    assert found is None
    assert "moves" in summary


@pytest.mark.parametrize("pg, ok", [(0.0, 1.0), (1.0, 0.2)])
def test_pg_or_bias_flag_low_gives_no_figure(pg, ok):
    found, summary = limreg.settled_figures(*run(lambda time: np.full_like(time, 1.235), lambda time: 0 * time, pg, ok))
    assert found is None
    assert "low" in summary


def test_garbled_boost_current_fails():
    with pytest.raises(harvest.BenchError):
        limreg.settled_figures(*run(lambda time: np.full_like(time, 1.235), lambda time: np.full_like(time, np.nan)))


def test_boost_device_is_found_by_its_nodes():
    devices = [("xdut.xlim.xota.xmps", ["xdut.xlim.xota.sw", "xdut.xlim.xota.zb", "xdut.xlim.xota.src", "vout"], "sky130_fd_pr__pfet_01v8"),
               ("xdut.xlim.xota.xmnb", ["xdut.xlim.xota.sw", "xdut.xlim.xota.rt", "xdut.xlim.g", "0"], "sky130_fd_pr__nfet_01v8")]
    path, model = limreg.boost_device(devices)
    assert path == "xdut.xlim.xota.xmnb"
    assert limreg.probe(path, model) == "@m.xdut.xlim.xota.xmnb.msky130_fd_pr__nfet_01v8[id]"
    with pytest.raises(harvest.BenchError, match="0 devices"):
        limreg.boost_device(devices[:1])
    with pytest.raises(harvest.BenchError, match="2 devices"):
        limreg.boost_device([devices[1], devices[1]])
