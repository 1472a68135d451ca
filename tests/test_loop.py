"""Loop bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402
import loop  # noqa: E402


def damped(time, amplitude, zeta, omega):
    """Deviation of a second-order loop after a step: a first excursion of -amplitude, then rings."""
    decay = zeta * omega
    ringing = omega * math.sqrt(1 - zeta ** 2)
    return -amplitude * np.exp(-decay * time) * (np.cos(ringing * time) + decay / ringing * np.sin(ringing * time))


def test_norton_of_a_resistor_source():
    print("norton: 10 uA behind 100 kohm, read at 1.19 and 1.22 V")
    trials = [(volts, 10e-6 - volts / 100e3) for volts in (1.19, 1.22)]
    source, ohms = loop.norton(trials)
    assert source == pytest.approx(10e-6)
    assert ohms == pytest.approx(100e3)
    assert loop.norton(trials[::-1]) == pytest.approx((source, ohms))


@pytest.mark.parametrize("trials, message", [
    ([(1.19, 1e-6)], "two trials"),
    ([(1.2, 1e-6), (1.2, 2e-6)], "two trials"),
    ([(1.19, 1e-6), (1.22, 2e-6)], "more current"),
])
def test_norton_refuses_garbled_trials(trials, message):
    with pytest.raises(harvest.BenchError, match=message):
        loop.norton(trials)


def test_norton_resolved_within_the_trials_settling_is_unchanged():
    # 10 uA behind 100 kohm falls 0.3 uA over 30 mV, above twice a 0.1 uA resolution
    trials = [(volts, 10e-6 - volts / 100e3) for volts in (1.19, 1.22)]
    assert loop.norton(trials, 0.1e-6) == pytest.approx((10e-6, 100e3))


@pytest.mark.parametrize("fall", [40e-9, -40e-9])
def test_norton_below_the_trials_settling_takes_the_largest_hidden_conductance(fall):
    # 170 uA falling by 40 nA (or rising by it) over 70 mV, with 0.3 uA of settling: 0.6 uA over 70 mV
    trials = [(1.15, 170e-6 + fall / 2), (1.22, 170e-6 - fall / 2)]
    for ordered in (trials, trials[::-1]):
        source, ohms = loop.norton(ordered, 0.3e-6)
        assert ohms == pytest.approx(0.07 / 0.6e-6)
        assert source - 1.185 / ohms == pytest.approx(170e-6)


def test_norton_refuses_a_negative_resolution():
    with pytest.raises(harvest.BenchError):
        loop.norton([(1.15, 1e-6), (1.22, 0.5e-6)], -1e-9)


def test_ringing_of_a_damped_step():
    print("ringing: zeta 0.3 and 0.6, one excursion of -2 mV")
    time = np.linspace(0, 1e-6, 2001)
    omega = 2 * math.pi * 10e6
    first, overshoot, rings = loop.ringing(damped(time, 2e-3, 0.3, omega))
    assert first == pytest.approx(-2e-3, rel=0.02)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)), abs=1.0)
    assert rings == 2
    first, overshoot, rings = loop.ringing(-damped(time, 2e-3, 0.6, omega))
    assert first == pytest.approx(2e-3, rel=0.02)
    assert overshoot == pytest.approx(9.5, abs=1.0)
    assert rings == 0


def test_ringing_ignores_noise_about_the_final_level():
    time = np.linspace(0, 1e-6, 2001)
    noise = 5e-5 * np.sin(2 * math.pi * 200e6 * time)
    first, overshoot, rings = loop.ringing(damped(time, 2e-3, 0.9, 2 * math.pi * 10e6) + noise)
    assert first == pytest.approx(-2e-3, rel=0.05)
    assert rings == 0
    assert overshoot < 3


@pytest.mark.parametrize("deviation", [[0.0, 0.0, 0.0], [1.0, float("nan"), 0.0], [1.0]])
def test_ringing_refuses_garbled_deviations(deviation):
    with pytest.raises(harvest.BenchError):
        loop.ringing(deviation)


def test_step_figures_read_both_edges_from_cycle_means():
    print("step figures: a carrier ripple on two damped steps of opposite sign")
    period = harvest.PERIOD
    time = np.arange(0, loop.SETTLE_SPAN + 2 * loop.STEP_SPAN, period / 20)
    vout = 1.23 + 0.01 * np.sin(2 * math.pi * time / period)
    omega = 2 * math.pi * 8e6
    up = time > loop.SETTLE_SPAN
    down = time > loop.SETTLE_SPAN + loop.STEP_SPAN
    vout[up] += damped(time[up] - loop.SETTLE_SPAN, 3e-3, 0.3, omega)
    vout[down] -= damped(time[down] - loop.SETTLE_SPAN - loop.STEP_SPAN, 3e-3, 0.5, omega)
    (first_up, overshoot_up, rings_up), (first_down, overshoot_down, rings_down) = loop.step_figures(time, vout, loop.SETTLE_SPAN)
    assert first_up == pytest.approx(-3e-3, rel=0.05)
    assert first_down == pytest.approx(3e-3, rel=0.1)
    assert overshoot_up == pytest.approx(37.2, abs=3)
    assert overshoot_down == pytest.approx(16.3, abs=3)
    assert rings_up > rings_down


def test_step_figures_refuse_a_drifting_store():
    time = np.arange(0, loop.SETTLE_SPAN + 2 * loop.STEP_SPAN, harvest.PERIOD / 20)
    vout = 1.2 + 0.01 * time / 1e-6
    with pytest.raises(harvest.BenchError, match="drifts"):
        loop.step_figures(time, vout, loop.SETTLE_SPAN)


def test_step_wave_rises_and_falls_once():
    wave = loop.step_wave(20e-6, 0.4e-6)
    values = [float(word) for word in wave[4:-1].split()]
    amps = values[1::2]
    assert amps == pytest.approx([20e-6, 20e-6, 25e-6, 25e-6, 20e-6])
    assert values[4] - values[2] == pytest.approx(1e-9)


def test_printed_values_are_read_and_missing_ones_fail():
    log = "i(vsh) = 1.5e-04\ncrossover            =  2.345e+06 at= ...\nphase = -120.5\nbad = x\n"
    assert loop.printed(log, "i(vsh)") == pytest.approx(1.5e-4)
    assert loop.printed(log, "crossover") == pytest.approx(2.345e6)
    with pytest.raises(harvest.BenchError, match="no gain_low"):
        loop.printed(log, "gain_low")
    with pytest.raises(harvest.BenchError, match="bad"):
        loop.printed(log, "bad")


def test_a_slow_tail_is_no_ring():
    print("ringing: a dip of about 3 mV that recovers over 1 us, cut off after 0.6 us")
    time = np.linspace(0, 0.6e-6, 601)
    deviation = -3.5e-3 * (np.exp(-time / 1e-6) - np.exp(-time / 50e-9))
    first, overshoot, rings = loop.ringing(deviation)
    assert first == pytest.approx(-3.5e-3 * (np.exp(-time / 1e-6) - np.exp(-time / 50e-9)).max(), rel=0.01)
    assert (overshoot, rings) == (0.0, 0)


def test_ringing_starts_at_the_largest_excursion():
    deviation = np.concatenate([np.full(10, -1e-3), damped(np.linspace(0, 1e-6, 500), -4e-3, 0.3, 2 * math.pi * 10e6)])
    first, overshoot, rings = loop.ringing(deviation)
    assert first == pytest.approx(4e-3, rel=0.02)
    assert rings == 2
