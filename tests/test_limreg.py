"""Limiter regulation bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402
import limreg  # noqa: E402


def test_balance_on_an_exponential_limiter():
    print("balance: 21 uA plus a shunt that grows tenfold every 10 mV, against 770 uA")
    volts = np.arange(1.225, 1.2651, 0.0025)
    drawn = 21e-6 + 1e-6 * 10 ** ((volts - 1.2) / 0.01)
    level = limreg.balance(volts, drawn, 770e-6)
    assert level == pytest.approx(1.2 + 0.01 * np.log10(749), abs=0.2e-3)


def test_balance_outside_the_grid_is_none():
    volts = [1.22, 1.23, 1.24]
    assert limreg.balance(volts, [20e-6, 30e-6, 40e-6], 50e-6) is None
    assert limreg.balance(volts, [20e-6, 30e-6, 40e-6], 10e-6) is None
    assert limreg.balance(volts, [20e-6, 30e-6, 40e-6], 30e-6) == pytest.approx(1.23)


@pytest.mark.parametrize("volts, drawn", [
    ([1.22, 1.23], [20e-6, 10e-6]),
    ([1.23, 1.22], [10e-6, 20e-6]),
    ([1.22], [10e-6]),
    ([1.22, 1.23], [10e-6, np.nan]),
    ([1.22, 1.23], [-1e-6, 2e-6]),
])
def test_balance_refuses_garbled_grids(volts, drawn):
    with pytest.raises(harvest.BenchError):
        limreg.balance(volts, drawn, 15e-6)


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


def test_balance_passes_over_a_ripple_below_the_knee():
    print("balance: operating points 0.4 uA apart below the knee, the crossing at 190 uA above it")
    volts = np.arange(1.200, 1.2301, 0.0025)
    drawn = np.array([22.24, 22.25, 22.62, 22.25, 22.64, 22.65, 22.66, 22.69, 22.79, 23.18, 25.69, 426.8, 1455.0]) * 1e-6
    level = limreg.balance(volts, drawn, 190e-6)
    assert 1.2250 < level < 1.2275


def test_balance_refuses_a_fall_above_the_balance_and_a_second_crossing():
    volts = [1.22, 1.23, 1.24, 1.25]
    with pytest.raises(harvest.BenchError, match="above the balance"):
        limreg.balance(volts, [20e-6, 30e-6, 60e-6, 50e-6], 40e-6)
    with pytest.raises(harvest.BenchError, match="more than once"):
        limreg.balance(volts, [20e-6, 45e-6, 30e-6, 60e-6], 40e-6)
