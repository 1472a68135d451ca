"""Harvester model and its testbench's readings"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import harvest  # noqa: E402
import harvester  # noqa: E402
import model as bench  # noqa: E402

OMEGA = 2 * math.pi * 915e6


def parameters(conductance=0.0, loss=100e-6, capacitance=50e-15, threshold=0.3):
    """A small parameter set with flat tables: a linear chip unless the switches conduct."""
    amplitudes, volts = [0.1, 1.0, 3.0], [0.01, 0.2, 0.5]
    flat = lambda value: [[value] * len(volts) for _ in amplitudes]  # noqa: E731
    return {
        "frequency_hz": 915e6, "store_f": 100e-12,
        "match": {"inductance_h": 97.42e-9, "coil_ohms": 14.0, "shunt_f": 146.8e-15},
        "stage": {"threshold_v": threshold, "division": 0.95, "plate_ohms": 0.0,
                  "amplitudes_v": amplitudes, "stage_volts": volts,
                  "conductance_s": flat(conductance), "loss_conductance_s": flat(loss),
                  "susceptance_s": flat(OMEGA * capacitance),
                  "rest_leak_a": [0.0] * 3, "well_leak_a": [0.0] * 3, "substrate_leak_a": [0.0] * 3},
        "aux": {"vout_v": [0.0, 2.0], "current_a": [0.0, 0.0]},
    }


# Bridge equations

def test_bridge_without_threshold_is_a_full_wave_rectifier():
    current, power = harvester.bridge(1.0, 0.0, 1000.0, 0.0)
    assert current == pytest.approx(2 / (math.pi * 1000), rel=1e-9)
    assert power == pytest.approx(1 / (2 * 1000), rel=1e-9)


def test_bridge_matches_its_integral():
    amplitude, volts, resistance, on_volts = 0.9, 0.25, 4000.0, 0.4
    theta = np.linspace(math.asin(on_volts / amplitude), math.pi - math.asin(on_volts / amplitude), 200001)
    current = (amplitude * np.sin(theta) - volts) / resistance
    expected_current = np.trapezoid(current, theta) / math.pi
    expected_power = np.trapezoid(amplitude * np.sin(theta) * current, theta) / math.pi
    found_current, found_power = harvester.bridge(amplitude, volts, resistance, on_volts)
    assert found_current == pytest.approx(expected_current, rel=1e-6)
    assert found_power == pytest.approx(expected_power, rel=1e-6)


def test_bridge_losses_close_the_power_balance():
    amplitude, volts, resistance, on_volts = 0.9, 0.35, 4000.0, 0.2
    current, power = harvester.bridge(amplitude, volts, resistance, on_volts)
    forward, reverse = harvester.bridge_losses(amplitude, volts, resistance, on_volts)
    assert reverse > 0
    assert power == pytest.approx(volts * current + forward + reverse, rel=1e-5)


def test_bridge_current_falls_as_the_stage_rises():
    low = harvester.bridge(1.0, 0.1, 3000.0, 0.3)[0]
    high = harvester.bridge(1.0, 0.3, 3000.0, 0.3)[0]
    assert low > high > 0


def test_bridge_below_its_threshold_is_open():
    assert harvester.bridge(0.5, 0.1, 3000.0, 0.6) == (0.0, 0.0)


def test_ideal_bridge_delivers_its_peak():
    # an ideal chain: no threshold, tiny resistance, at the peak the stage takes the whole drive
    current, _ = harvester.bridge(1.0, 0.999, 1e-3, 0.999)
    assert current > 0
    assert harvester.bridge(1.0, 1.001, 1e-3, 0.0)[0] < 0


# Match

def test_linear_chip_gets_the_divider_amplitude():
    model = harvester.Harvester(parameters(conductance=0.0, loss=100e-6, capacitance=50e-15))
    chip = harvester.STAGES * complex(100e-6, OMEGA * 50e-15)
    load = 1 / (1j * OMEGA * 146.8e-15 + chip)
    open_volts = math.sqrt(8 * 73 * 1e-4)
    expected = abs(open_volts * load / (73 + 14 + 1j * OMEGA * 97.42e-9 + load))
    assert model.pins(-10, 0.3) == pytest.approx(expected, rel=1e-5)


def test_power_split_adds_up_and_reflection_matches():
    model = harvester.Harvester(parameters(conductance=1 / 3000, loss=10e-6))
    point = model.point(-10, 33000, 0)
    assert point["vout_v"] > 0.3
    assert abs(point["unaccounted_w"]) < 1e-6 * point["available_w"]
    load = 1 / (1j * OMEGA * 146.8e-15 + point["chip_admittance"])
    inward = 14 + 1j * OMEGA * 97.42e-9 + load
    reflected = abs((inward - 73) / (inward + 73)) ** 2
    assert point["split_w"]["mismatch"] == pytest.approx(reflected * point["available_w"], rel=1e-4)


def test_more_power_gives_more_output():
    model = harvester.Harvester(parameters(conductance=1 / 3000, loss=10e-6))
    assert model.point(-8, 33000, 0)["vout_v"] > model.point(-12, 33000, 0)["vout_v"]


def test_halved_switch_conductance_lowers_pce():
    strong = harvester.Harvester(parameters(conductance=1 / 3000, loss=10e-6)).point(-10, 33000, 0)
    weak = harvester.Harvester(parameters(conductance=1 / 6000, loss=10e-6)).point(-10, 33000, 0)
    assert weak["pce_pct"] < strong["pce_pct"] - 1


def test_taking_out_the_coil_loss_helps():
    base, shares, alone = harvester.loss_budget(parameters(conductance=1 / 3000, loss=10e-6), -10, 33000, 0)
    assert shares["coil"] > 0
    assert alone["coil"] > base["pce_pct"]
    assert sum(shares.values()) == pytest.approx(100, abs=1e-3)


# Parameters

def test_missing_parameter_fails():
    broken = parameters()
    del broken["stage"]["threshold_v"]
    with pytest.raises(harvester.ModelError, match="threshold_v"):
        harvester.Harvester(broken)


def test_garbled_parameter_fails():
    broken = parameters()
    broken["match"]["inductance_h"] = "97n"
    with pytest.raises(harvester.ModelError, match="inductance_h"):
        harvester.Harvester(broken)


def test_table_of_the_wrong_shape_fails():
    broken = parameters()
    broken["stage"]["susceptance_s"] = broken["stage"]["susceptance_s"][:2]
    with pytest.raises(harvester.ModelError, match="susceptance_s"):
        harvester.Harvester(broken)


def test_unknown_mechanism_fails():
    with pytest.raises(harvester.ModelError):
        harvester.Harvester(parameters(), without=["antenna"])


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ not json")
    with pytest.raises(harvester.ModelError):
        harvester.load(path)


# Testbench readings

def test_agreement_is_the_larger_difference_in_either_order():
    assert bench.agreement([40.0, 17.0], [43.0, 16.0]) == pytest.approx(3.0)
    assert bench.agreement([17.0, 40.0], [16.0, 43.0]) == pytest.approx(3.0)
    assert bench.agreement([16.0, 43.0], [17.0, 40.0]) == pytest.approx(3.0)


def test_agreement_needs_both_points():
    with pytest.raises(harvest.BenchError):
        bench.agreement([40.0], [43.0, 16.0])


def test_stage_readings_recover_current_and_admittance():
    period = 1 / harvest.FREQUENCY
    time = np.linspace(0, bench.CYCLES * period, bench.CYCLES * 80 + 1)
    amplitude, conductance, capacitance = 0.8, 150e-6, 60e-15
    pin = amplitude * np.sin(2 * math.pi * harvest.FREQUENCY * time)
    drawn = conductance * pin + capacitance * amplitude * 2 * math.pi * harvest.FREQUENCY * np.cos(
        2 * math.pi * harvest.FREQUENCY * time)
    waves = {"time": time, "i(vh0)": np.full_like(time, 5e-6), "i(vp0)": -drawn, "i(vn0)": drawn}
    reading = bench.stage_readings(waves, [(amplitude, 0.2)])[0]
    assert reading["current"] == pytest.approx(5e-6, rel=1e-6)
    assert reading["admittance"].real == pytest.approx(conductance, rel=1e-3)
    assert reading["admittance"].imag == pytest.approx(OMEGA * capacitance, rel=1e-3)


def test_printed_values_are_read_by_name():
    log = "division = 9.5e-01\nplate = 1.2e-02\n"
    assert bench.printed(log, ["plate", "division"]) == [0.012, 0.95]
    with pytest.raises(harvest.BenchError):
        bench.printed(log, ["missing"])
    with pytest.raises(harvest.BenchError):
        bench.printed("division = nan-ish\n", ["division"])


def test_coupling_plate_is_read_from_the_stage():
    netlist = ".subckt rect_stage RFP RFN VLO VHI VSS\nX5 b RFN sky130_fd_pr__cap_mim_m3_1 l=25 w=25\n" \
              "X14 a RFP sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7\n.ends\n"
    assert bench.coupling_plate(netlist) == (17.7, 17.7)
    with pytest.raises(harvest.BenchError):
        bench.coupling_plate(".subckt rect_stage RFP RFN VLO VHI VSS\n.ends\n")
