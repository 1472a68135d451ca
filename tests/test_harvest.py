"""Harvester bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402

NETLIST = """
.subckt pair A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XC1 B
+ A sky130_fd_pr__cap_mim_m3_1 W=2 L=2
CWIRE_A A VSS 1f
.ends pair
.subckt top IN OUT VSS
X1 IN MID VSS pair
X2 MID OUT VSS pair
.ends top
"""


def test_available_power():
    assert harvest.available_watts(-10) == pytest.approx(1e-4)
    assert harvest.available_watts(0) == pytest.approx(1e-3)


def test_devices_are_flattened_with_ngspice_names():
    devices = harvest.kit_devices(harvest.read_subcircuits(NETLIST), "top", ["in", "out", "0"], "xdut")
    assert devices == [
        ("xdut.x1.xm1", ["in", "xdut.mid", "0", "0"], "sky130_fd_pr__nfet_01v8"),
        ("xdut.x1.xc1", ["xdut.mid", "in"], "sky130_fd_pr__cap_mim_m3_1"),
        ("xdut.x2.xm1", ["xdut.mid", "out", "0", "0"], "sky130_fd_pr__nfet_01v8"),
        ("xdut.x2.xc1", ["out", "xdut.mid"], "sky130_fd_pr__cap_mim_m3_1"),
    ]


@pytest.mark.parametrize("text, message", [
    (".subckt top A B\nX1 A B\n.ends", "no subcircuit b"),
    (".subckt top A B\nX1 A pair\n.ends\n.subckt pair A B\n.ends", "1 nodes for the 2 ports"),
    (".subckt top A B\nX1 pair\n.ends", "instance with no nodes"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(harvest.BenchError, match=message):
        harvest.kit_devices(harvest.read_subcircuits(text), "top", ["a", "b"], "xdut")


def test_missing_top_fails():
    with pytest.raises(harvest.BenchError, match="no subcircuit"):
        harvest.kit_devices(harvest.read_subcircuits(NETLIST), "hilwatt", ["a"], "xdut")


def waves_of(**columns):
    time = np.linspace(0, 10e-9, 101)
    return {"time": time, **{f"v({name})": np.asarray(values(time), dtype=float) for name, values in columns.items()}}


def test_vpair_known_answer_and_window():
    waves = waves_of(a=lambda t: 1.0 + 0.5 * np.sin(2 * np.pi * t / 4e-9), b=lambda t: np.zeros_like(t),
                     c=lambda t: np.where(t > 9e-9, 3.0, 0.2))
    devices = [("x1", ["a", "b"], "cap"), ("x2", ["c", "0"], "cap")]
    worst, device = harvest.vpair_max(devices, waves, 0, 8e-9)
    assert worst == pytest.approx(1.5, abs=0.01)
    assert device == "x1"
    worst, device = harvest.vpair_max(devices, waves, 0, 10e-9)
    assert (worst, device) == (pytest.approx(3.0), "x2")


def test_vpair_picks_the_worst_in_both_orders():
    waves = waves_of(a=lambda t: np.full_like(t, 0.7), b=lambda t: np.full_like(t, -0.2), c=lambda t: np.full_like(t, 1.3))
    devices = [("low", ["a", "b"], "cap"), ("high", ["c", "b", "0"], "nfet")]
    assert harvest.vpair_max(devices, waves, 0, 5e-9) == (pytest.approx(1.5), "high")
    assert harvest.vpair_max(devices[::-1], waves, 0, 5e-9) == (pytest.approx(1.5), "high")


def test_vpair_counts_a_negative_difference():
    waves = waves_of(a=lambda t: np.zeros_like(t), b=lambda t: np.full_like(t, 2.0))
    assert harvest.vpair_max([("x", ["a", "b"], "cap")], waves, 0, 5e-9)[0] == pytest.approx(2.0)


def test_vpair_missing_vector_fails():
    waves = waves_of(a=lambda t: np.zeros_like(t))
    with pytest.raises(harvest.BenchError, match="no vector v\\(b\\)"):
        harvest.vpair_max([("x", ["a", "b"], "cap")], waves, 0, 5e-9)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(harvest.BenchError, match="outside the run"):
        harvest.average(time, time, 0.5e-6, 2e-6)


def test_delivered_power_known_answers():
    time = np.linspace(0, 1e-6, 1001)
    flat = np.full_like(time, 1.0)
    assert harvest.delivered_watts(time, flat, 0, 1e-6, 1000.0, 0.0) == pytest.approx(1e-3)
    assert harvest.delivered_watts(time, flat, 0, 1e-6, 1e12, 20e-6) == pytest.approx(20e-6, rel=1e-6)
    rising = 1.0 + 0.1 * time / 1e-6
    stored = 0.5 * 100e-12 * (1.1 ** 2 - 1.0 ** 2) / 1e-6
    assert harvest.delivered_watts(time, rising, 0, 1e-6, 1e12, 0.0) == pytest.approx(stored, rel=1e-6)
    assert harvest.delivered_watts(time, rising[::-1], 0, 1e-6, 1e12, 0.0) == pytest.approx(-stored, rel=1e-6)


def test_raw_file_round_trip(tmp_path):
    names = ["time", "v(vout)", "v(xdut.xrect.v1)"]
    table = np.array([[0, 1.0, 0.3], [1e-9, 1.1, 0.4], [2e-9, 1.2, 0.5]])
    header = "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 3\nVariables:\n"
    header += "".join(f"\t{column}\t{name}\tvoltage\n" for column, name in enumerate(names))
    path = tmp_path / "test.raw"
    path.write_bytes(header.encode() + b"Binary:\n" + table.astype("<f8").tobytes())
    waves = harvest.read_raw(path)
    assert list(waves) == names
    assert waves["v(xdut.xrect.v1)"].tolist() == [0.3, 0.4, 0.5]


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(harvest.BenchError, match="no binary raw file"):
        harvest.read_raw(path)


def resistor_surplus(supply):
    return lambda volts: [supply - volt / 33e3 for volt in volts]


def test_zoom_finds_a_resistor_balance():
    assert harvest.zoom(resistor_surplus(30e-6), 0.05, 2.0) == pytest.approx(0.99, abs=1e-5)


def test_zoom_sits_on_a_steep_limiter_knee():
    def surplus(volts):
        return [300e-6 - 20e-6 - 1e-9 * np.exp((volt - 1.2) / 0.001) for volt in volts]

    expected = 1.2 + 0.001 * np.log(280e-6 / 1e-9)
    assert harvest.zoom(surplus, 0.05, 2.0) == pytest.approx(expected, abs=2e-8)


def test_zoom_without_a_crossing_is_none():
    assert harvest.zoom(resistor_surplus(-1e-6), 0.05, 2.0) is None


def test_zoom_counts_its_samples():
    calls = []

    def surplus(volts):
        calls.append(len(volts))
        return resistor_surplus(30e-6)(volts)

    harvest.zoom(surplus, 0.05, 2.0, points=11, rounds=4)
    assert calls == [11] * 4


def test_supply_line_through_two_readings_in_either_order():
    readings = [(0.8, 40e-6), (1.2, 20e-6)]
    assert harvest.supply_line(readings, [1.0, 1.6]) == pytest.approx([30e-6, 0.0])
    assert harvest.supply_line(readings[::-1], [1.0, 1.6]) == pytest.approx([30e-6, 0.0])
    assert harvest.supply_line(readings[:1], [0.1, 2.0]) == [40e-6, 40e-6]


def test_supply_line_refuses_garbled_readings():
    for readings in ([], [(1.0, 1e-6)] * 3):
        with pytest.raises(harvest.BenchError):
            harvest.supply_line(readings, [1.0])


def test_saves_cover_inner_and_outer_nodes():
    devices = harvest.kit_devices(harvest.read_subcircuits(NETLIST), "top", ["in", "out", "0"], "xdut")
    assert harvest.save_lines(devices, ["pg_b"]) == [".save v(in) v(out) v(pg_b) v(xdut.mid)"]


def test_diode_fixes_name_each_deep_well_diode():
    devices = [("xdut.xrect.xw1.xdpw", ["a", "b"], "sky130_fd_pr__model__parasitic__diode_pw2dn"),
               ("xdut.xrect.xw1.xdsub", ["0", "b"], "sky130_fd_pr__model__parasitic__diode_ps2dn"),
               ("xdut.xrect.x1.xmna", ["a", "b", "0", "0"], "sky130_fd_pr__nfet_01v8_lvt")]
    assert harvest.diode_fixes(devices) == [
        "altermod xdut.xrect.xw1.xdpw:diodeint rs=0",
        "altermod xdut.xrect.xw1.xdsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0 cj=0 cjsw=0",
    ]


def test_false_operating_point_fails():
    waves = {"time": np.array([0.0, 1e-9]), "v(vout)": np.array([1.2, 1.2]), "v(xdut.xlim.tap)": np.array([312.0, 0.6])}
    with pytest.raises(harvest.BenchError, match="xdut.xlim.tap"):
        harvest.check_start(waves, 1.2)
    waves["v(xdut.xlim.tap)"][0] = 0.585
    harvest.check_start(waves, 1.2)


def test_pg_high_reads_pg_against_half_of_vout():
    waves = {"v(vout)": np.array([0.0, 1.2]), "v(pg)": np.array([0.0, 1.19])}
    assert harvest.pg_high(waves)
    waves["v(pg)"], waves["v(vout)"] = np.array([1.19, 0.01]), np.array([0.0, 1.2])
    assert not harvest.pg_high(waves)
    with pytest.raises(KeyError):
        harvest.pg_high({"v(vout)": np.array([1.2, 1.2])})


def run_search(supply, demand, first, runs=6, low=0.05, high=2.0, tolerance=0.25e-2):
    """Trials of the rf search on a synthetic rectifier: returns the voltages tried and the last reading."""
    readings = []
    volts = first
    for _ in range(runs):
        surplus = supply(volts) - demand([volts])[0]
        readings.append((volts, surplus, supply(volts)))
        if abs(surplus) <= tolerance * demand([volts])[0]:
            break
        volts = harvest.next_precharge(readings, demand, low, high)
        if volts is None:
            break
    return [reading[0] for reading in readings], readings[-1], volts


def load_of(amperes, ohms=1e12):
    return lambda volts: [amperes + volt / ohms for volt in volts]


def test_search_finds_a_balance_far_below_the_first_trial():
    def supply(volts):
        return 8e-6 * (1 - volts / 0.5)

    tried, last, _ = run_search(supply, load_of(3e-6), 1.235)
    assert last[0] == pytest.approx(0.3125, abs=1e-4)
    assert len(tried) <= 4
    assert tried[1] < 0.3125 < tried[0]


def test_search_finds_a_curved_supply_within_six_trials():
    def supply(volts):
        return 12e-6 * math.exp(-volts / 0.4) - 0.5e-6

    tried, last, _ = run_search(supply, load_of(3e-6), 1.235)
    expected = -0.4 * math.log(3.5 / 12)
    assert abs(last[1]) <= 0.25e-2 * 3e-6
    assert last[0] == pytest.approx(expected, abs=2e-3)


def test_search_finds_a_balance_above_at_the_limiter_knee():
    def demand(volts):
        return [20e-6 + 1e-9 * math.exp((volt - 1.23) / 0.005) for volt in volts]

    def supply(volts):
        return 300e-6 * (1 - volts / 3)

    _, last, _ = run_search(supply, demand, 1.0)
    balance = 1.23 + 0.005 * math.log((300e-6 * (1 - last[0] / 3) - 20e-6) / 1e-9)
    assert last[0] == pytest.approx(balance, abs=1e-4)
    assert last[0] > 1.25


def test_search_says_where_no_balance_exists():
    def supply(volts):
        return 2e-6 * (1 - volts)

    tried, last, volts = run_search(supply, load_of(3e-6), 1.235)
    assert volts is None
    assert tried[-1] == pytest.approx(0.05)
    assert last[1] < 0


def test_next_precharge_takes_readings_in_either_order():
    readings = [(0.4, 1e-6, 4e-6), (0.8, -1e-6, 2.2e-6)]
    forward = harvest.next_precharge(readings, load_of(3e-6), 0.05, 2.0)
    backward = harvest.next_precharge(readings[::-1], load_of(3e-6), 0.05, 2.0)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.4 + 0.4 * 1 / 1.8, abs=1e-4)


def test_next_precharge_refuses_garbled_readings():
    with pytest.raises(harvest.BenchError, match="needs a reading"):
        harvest.next_precharge([], load_of(3e-6), 0.05, 2.0)
    with pytest.raises(harvest.BenchError, match="gains current at 0.9"):
        harvest.next_precharge([(0.9, 1e-6, 4e-6), (0.5, -1e-6, 2e-6)], load_of(3e-6), 0.05, 2.0)


@pytest.mark.parametrize("carrier", [902e6, 915e6, 928e6])
def test_window_takes_a_run_a_rounding_error_short(carrier):
    stop = 300 / carrier
    time = np.linspace(0, stop * (1 - 1e-13), 3001)
    ramp = time / stop
    assert harvest.average(time, ramp, 200 / carrier, stop) == pytest.approx(5 / 6, rel=1e-6)


def test_window_refuses_a_run_a_cycle_short():
    carrier = 902e6
    time = np.linspace(0, 299 / carrier, 3001)
    with pytest.raises(harvest.BenchError, match="outside the run"):
        harvest.average(time, time, 200 / carrier, 300 / carrier)


@pytest.mark.parametrize("carrier", [902e6, 915e6, 928e6])
def test_macro_deck_runs_whole_cycles_of_its_carrier(carrier):
    netlist, analysis = harvest.macro_deck("test", "", {}, [], 300 / carrier, carrier=carrier)
    words = analysis.split()
    assert words[0] == "tran"
    assert float(words[2]) == pytest.approx(300 / carrier, rel=1e-11)
    assert float(words[1]) == pytest.approx(1 / carrier / 40, rel=1e-5)
    assert f"carrier_hz={carrier:.9g}" in netlist


def test_rising_edges_count_once_through_ripple():
    time = np.linspace(0, 10e-6, 2001)
    supply = np.full_like(time, 1.2)
    flag = np.where((time > 2e-6) & (time < 5e-6), 1.2, 0.0) + np.where(time > 7e-6, 1.2, 0.0)
    flag = flag + 0.05 * np.sin(2 * np.pi * 3e6 * time)
    edges = harvest.rising_edges(time, flag, supply)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(2e-6, abs=0.01e-6)
    assert edges[1] == pytest.approx(7e-6, abs=0.01e-6)


def test_rising_edges_read_against_the_supply():
    time = np.linspace(0, 1, 101)
    supply = np.linspace(0.1, 1.2, 101)
    assert harvest.rising_edges(time, 0.2 * supply, supply) == []
    assert len(harvest.rising_edges(time, supply, supply)) == 0
    assert len(harvest.rising_edges(time, np.where(time < 0.5, 0, supply), supply)) == 1


def test_rising_edges_refuse_garbled_waves():
    with pytest.raises(harvest.BenchError):
        harvest.rising_edges([0, 1], [0, float("nan")], [1, 1])
    with pytest.raises(harvest.BenchError):
        harvest.rising_edges([0, 1, 2], [0, 1], [1, 1, 1])


def test_time_above_a_level():
    time = np.array([0, 1, 2, 3, 4.0])
    wave = np.array([0, 2, 2, 0, 0.0])
    assert harvest.time_above(time, wave, 1.0) == pytest.approx(2.0)
    assert harvest.time_above(time, -wave, -1.0) == pytest.approx(2.0)
    assert harvest.time_above(time, wave, 3.0) == 0.0
    with pytest.raises(harvest.BenchError):
        harvest.time_above(time, wave[:3], 1.0)


def test_cycle_means_remove_the_carrier():
    period = 1e-9
    time = np.linspace(0, 10 * period, 401)
    wave = 1.0 + 0.5 * np.sin(2 * np.pi * time / period) + time / (10 * period)
    ends, means = harvest.cycle_means(time, wave, period)
    assert len(ends) == 10
    assert means[0] == pytest.approx(1.05, abs=1e-3)
    assert means[-1] == pytest.approx(1.95, abs=1e-3)
    with pytest.raises(harvest.BenchError):
        harvest.cycle_means(time[:5], wave[:5], period)


def test_fundamental_reads_amplitude_and_phase():
    frequency = 1e9
    time = np.linspace(0, 10e-9, 4001)
    wave = 0.3 + 2.0 * np.cos(2 * np.pi * frequency * time + 0.5)
    phasor = harvest.fundamental(time, wave, 0, 10e-9, frequency)
    assert abs(phasor) == pytest.approx(2.0, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.5, abs=1e-4)
    assert np.angle(harvest.fundamental(time, -wave, 0, 10e-9, frequency)) == pytest.approx(0.5 - np.pi, abs=1e-4)


def test_resonance_and_mismatch_known_answers():
    inductance, capacitance = 100e-9, 300e-15
    ideal = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert harvest.resonance_hz(1e15, capacitance, inductance) == pytest.approx(ideal, rel=1e-9)
    assert harvest.resonance_hz(5e3, capacitance, inductance) < ideal
    assert harvest.resonance_hz(10.0, capacitance, inductance) is None

    # a 5 kohm load matched to 73 ohm by its own L-match reflects nothing
    omega = 2 * math.pi * 915e6
    q = math.sqrt(5e3 / 73 - 1)
    matched_l, matched_c = q * 73 / omega, q / (omega * 5e3)
    assert harvest.mismatch_db(5e3, matched_c, matched_l, 0.0, 915e6) == pytest.approx(0.0, abs=1e-9)
    assert harvest.mismatch_db(5e3, 2 * matched_c, matched_l, 0.0, 915e6) > 3
    with pytest.raises(harvest.BenchError):
        harvest.resonance_hz(-5e3, capacitance, inductance)


def test_match_parts_are_read(tmp_path):
    total, coil, shunt = harvest.match_parts()
    assert 50e-9 < total < 200e-9 and 1 < coil < 20 and 10e-15 < shunt < 1e-12
    broken = tmp_path / "match.spice"
    broken.write_text("LMATCHP A B 48n\nRCOILP B C 7\nCMATCH C D 140f\n")
    with pytest.raises(harvest.BenchError):
        harvest.match_parts(broken)
    broken.write_text("LMATCHP A B 48n\nLMATCHN A B 4x8n\nRCOILP B C 7\nCMATCH C D 140f\n")
    with pytest.raises(harvest.BenchError):
        harvest.match_parts(broken)


def test_rf_wire_capacitance_known_answer(tmp_path):
    print("rf wire: 10 fF and 10 fF to VSS, 3 fF across, gives 8 fF")
    path = tmp_path / "rectifier.spice"
    path.write_text("CWIRE_RFP RFP VSS 10f\nCWIRE_RFN RFN VSS 10f\nCWIRE_RF RFP RFN 3f\n")
    assert harvest.rf_wire_farads(path) == pytest.approx(8e-15)
    path.write_text("CWIRE_RFP RFP VSS 20f\nCWIRE_RFN RFN VSS 5f\nCWIRE_RF RFP RFN 0.001p\n")
    assert harvest.rf_wire_farads(path) == pytest.approx(5e-15)


def test_rf_wire_capacitance_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "rectifier.spice"
    path.write_text("CWIRE_RFP RFP VSS 10f\nCWIRE_RF RFP RFN 3f\n")
    with pytest.raises(harvest.BenchError, match="CWIRE_RFN"):
        harvest.rf_wire_farads(path)
    path.write_text("CWIRE_RFP RFP VSS ten\nCWIRE_RFN RFN VSS 10f\nCWIRE_RF RFP RFN 3f\n")
    with pytest.raises(harvest.BenchError, match="cannot read"):
        harvest.rf_wire_farads(path)


def ringing_wave(steps=400, level=40e-9, swing=660e-6):
    """A held store's current: a small mean under a point-to-point alternation, on a grid of steps."""
    time = np.arange(steps + 1) * 1e-12
    return time, level + swing * (-1.0) ** np.arange(steps + 1)


def test_point_average_keeps_the_mean_under_ringing():
    time, wave = ringing_wave()
    assert harvest.point_average(time, wave, time[0], time[-1]) == pytest.approx(40e-9, abs=1e-9)
    assert harvest.point_average(time, wave, 100.5e-12, 300.5e-12) == pytest.approx(40e-9, abs=1e-9)


def test_interpolated_edges_leak_ringing_that_point_average_does_not():
    time, wave = ringing_wave()
    assert abs(harvest.average(time, wave, 100.5e-12, 301.5e-12) - 40e-9) > 100e-9
    assert harvest.point_average(time, wave, 100.5e-12, 301.5e-12) == pytest.approx(40e-9, abs=1e-9)


def test_point_average_known_answer_and_sign():
    time = np.linspace(0, 1, 11)
    assert harvest.point_average(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert harvest.point_average(time, -2 * time, 0.5, 1) == pytest.approx(-1.5)


def test_point_average_refuses_garbled_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(harvest.BenchError):
        harvest.point_average(time, np.full(10, 1.0), 0, 1)
    with pytest.raises(harvest.BenchError):
        harvest.point_average(time, np.where(time > 0.5, np.nan, 1.0), 0, 1)
    with pytest.raises(harvest.BenchError):
        harvest.point_average(time, np.ones(11), 0.31, 0.39)


RESISTOR_DECK = "* held resistor\nVHOLD VOUT 0 1\nR1 VOUT 0 33k\n"


def test_bisection_meets_a_flat_line_on_a_resistor(tmp_path):
    found = harvest.meet_by_bisection(RESISTOR_DECK, tmp_path, "meet", [(1.2, 30e-6)], 0.05, 2.0)
    assert found == pytest.approx(0.99, abs=2e-9)


def test_bisection_meets_a_sloped_line_given_in_either_order(tmp_path):
    # 50 uA less 20 uA per volt meets V / 33 kohm at 50 uA / (1/33k + 20 uS)
    expected = 50e-6 / (1 / 33e3 + 20e-6)
    for ends in ([(0.5, 40e-6), (1.5, 20e-6)], [(1.5, 20e-6), (0.5, 40e-6)]):
        assert harvest.meet_by_bisection(RESISTOR_DECK, tmp_path, "meet", ends, 0.05, 2.0) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("amps", [100e-6, 1e-6])
def test_bisection_without_a_meeting_is_none(tmp_path, amps):
    assert harvest.meet_by_bisection(RESISTOR_DECK, tmp_path, "meet", [(1.0, amps)], 0.5, 1.0) is None


@pytest.mark.parametrize("ends, low, high", [([], 0.5, 1.0), ([(0.5, 1e-6)] * 3, 0.5, 1.0), ([(0.5, 1e-6)], 1.0, 0.5)])
def test_bisection_refuses_garbled_requests(ends, low, high):
    with pytest.raises(harvest.BenchError):
        harvest.bisection_script(ends, low, high)


def test_bisection_log_without_its_interval_fails():
    with pytest.raises(harvest.BenchError):
        harvest.read_bisection("surplus_low = 1e-6\nsurplus_high = -1e-6\nlo = 0.99\n")
