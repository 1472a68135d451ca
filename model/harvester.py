"""Hilwatt harvester model"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

STAGES = 3
SOURCE_OHMS = 73.0
KEYS = {"frequency_hz", "store_f", "match", "stage", "aux"}
NOTES = {"source"}
MATCH_KEYS = {"inductance_h", "coil_ohms", "shunt_f"}
STAGE_KEYS = {"threshold_v", "division", "amplitudes_v", "stage_volts", "conductance_s", "loss_conductance_s",
              "susceptance_s", "rest_leak_a", "well_leak_a", "substrate_leak_a", "plate_ohms"}
AUX_KEYS = {"vout_v", "current_a"}


class ModelError(Exception):
    pass


def available_watts(prf_dbm):
    return 1e-3 * 10 ** (prf_dbm / 10)


# Parameters

def check(parameters):
    """Refuse a parameter set with a missing, extra or non-finite entry, or tables of the wrong shape."""
    def keys(found, wanted, where):
        if not isinstance(found, dict):
            raise ModelError(f"{where} is not a table")
        if set(found) != wanted:
            missing, extra = sorted(wanted - set(found)), sorted(set(found) - wanted)
            raise ModelError(f"{where}: missing {missing}, unknown {extra}")

    def numbers(value, where, positive=False):
        array = np.asarray(value, dtype=float) if not isinstance(value, str) else None
        if array is None or not np.all(np.isfinite(array)):
            raise ModelError(f"{where} is not a finite number or table: {value!r}")
        if positive and np.any(array <= 0):
            raise ModelError(f"{where} must be positive")
        return array

    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a table")
    keys({name: value for name, value in parameters.items() if name not in NOTES}, KEYS, "parameters")
    keys(parameters["match"], MATCH_KEYS, "match")
    keys(parameters["stage"], STAGE_KEYS, "stage")
    keys(parameters["aux"], AUX_KEYS, "aux")
    numbers(parameters["frequency_hz"], "frequency_hz", positive=True)
    numbers(parameters["store_f"], "store_f", positive=True)
    for name in MATCH_KEYS:
        numbers(parameters["match"][name], f"match.{name}", positive=name != "coil_ohms")
    stage = parameters["stage"]
    amplitudes = numbers(stage["amplitudes_v"], "stage.amplitudes_v", positive=True)
    volts = numbers(stage["stage_volts"], "stage.stage_volts", positive=True)
    for axis, name in ((amplitudes, "amplitudes_v"), (volts, "stage_volts")):
        if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise ModelError(f"stage.{name} must rise, with two points at least")
    for name in ("conductance_s", "loss_conductance_s", "susceptance_s"):
        if numbers(stage[name], f"stage.{name}").shape != (len(amplitudes), len(volts)):
            raise ModelError(f"stage.{name} must hold {len(amplitudes)} x {len(volts)} values")
    for name in ("rest_leak_a", "well_leak_a", "substrate_leak_a"):
        if numbers(stage[name], f"stage.{name}").shape != volts.shape:
            raise ModelError(f"stage.{name} must hold {len(volts)} values")
    if np.any(np.asarray(stage["conductance_s"]) < 0):
        raise ModelError("stage.conductance_s must not be negative")
    numbers(stage["threshold_v"], "stage.threshold_v")
    division = numbers(stage["division"], "stage.division", positive=True)
    if division > 1:
        raise ModelError("stage.division must not exceed 1")
    numbers(stage["plate_ohms"], "stage.plate_ohms")
    aux = parameters["aux"]
    levels = numbers(aux["vout_v"], "aux.vout_v")
    if levels.ndim != 1 or len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("aux.vout_v must rise, with two points at least")
    if numbers(aux["current_a"], "aux.current_a").shape != levels.shape:
        raise ModelError("aux.current_a must hold one current for each aux.vout_v")
    return parameters


def load(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from None
    return check(parameters)


def bilinear(rows, columns, table, row, column):
    """Table value between grid points, held at the edge value outside the grid."""
    row, column = min(max(row, rows[0]), rows[-1]), min(max(column, columns[0]), columns[-1])
    i = min(int(np.searchsorted(rows, row, side="right")) - 1, len(rows) - 2)
    j = min(int(np.searchsorted(columns, column, side="right")) - 1, len(columns) - 2)
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


# Bridge, after Wong and Chen, Power efficient multi-stage CMOS rectifier design for UHF RFID tags, Section 5

def conduction_angle(on_volts, amplitude):
    """Phase at which a half-cycle's switch closes, or None when the drive never reaches it."""
    ratio = max(on_volts, 0.0) / amplitude
    return None if ratio >= 1 else math.asin(ratio)


def bridge(amplitude, stage_volts, resistance, on_volts):
    """Mean output current and input power of a full bridge whose switches close while the drive
    v = amplitude sin(theta) exceeds on_volts and then carry (v - stage_volts) / resistance.

    Both half-cycles conduct. Equation (18) of Wong and Chen for one half-cycle, doubled, and its power."""
    angle = conduction_angle(on_volts, amplitude)
    if angle is None or not math.isfinite(resistance):
        return 0.0, 0.0
    ratio, cosine, window = stage_volts / amplitude, math.cos(angle), math.pi - 2 * angle
    current = amplitude / (math.pi * resistance) * (2 * cosine - ratio * window)
    power = amplitude ** 2 / (math.pi * resistance) * (window / 2 + math.sin(2 * angle) / 2 - 2 * ratio * cosine)
    return current, power


def bridge_losses(amplitude, stage_volts, resistance, on_volts, points=2001):
    """Conduction loss in the switches split into the forward part and the reverse part, where the
    switches are closed but the drive is below the stage voltage, by integrating i^2 R over the window."""
    angle = conduction_angle(on_volts, amplitude)
    if angle is None or not math.isfinite(resistance):
        return 0.0, 0.0
    theta = np.linspace(angle, math.pi - angle, points)
    current = (amplitude * np.sin(theta) - stage_volts) / resistance
    heat = current ** 2 * resistance / math.pi
    forward = np.trapezoid(np.where(current > 0, heat, 0.0), theta)
    reverse = np.trapezoid(np.where(current < 0, heat, 0.0), theta)
    return float(forward), float(reverse)


class Harvester:
    """The macro behind the antenna and L-match, with its parameters from block simulations at a corner."""

    def __init__(self, parameters, without=()):
        self.parameters = check(parameters)
        parameters = {name: value for name, value in parameters.items() if name not in NOTES}
        self.without = set(without)
        unknown = self.without - {"coil", "conduction", "reverse", "plates", "aux"}
        if unknown:
            raise ModelError(f"no mechanism {sorted(unknown)} to take out")
        stage, aux, match = parameters["stage"], parameters["aux"], parameters["match"]
        self.amplitudes = np.asarray(stage["amplitudes_v"], float)
        self.volts_axis = np.asarray(stage["stage_volts"], float)
        self.tables = {name: np.asarray(stage[name], float)
                       for name in ("conductance_s", "loss_conductance_s", "susceptance_s")}
        self.rest_leak = np.asarray(stage["rest_leak_a"], float)
        self.well_leak = np.asarray(stage["well_leak_a"], float)
        self.substrate_leak = np.asarray(stage["substrate_leak_a"], float)
        self.threshold, self.division = float(stage["threshold_v"]), float(stage["division"])
        self.plate_ohms = float(stage["plate_ohms"])
        self.aux_volts, self.aux_current = np.asarray(aux["vout_v"], float), np.asarray(aux["current_a"], float)
        self.omega = 2 * math.pi * float(parameters["frequency_hz"])
        self.inductance, self.shunt = float(match["inductance_h"]), float(match["shunt_f"])
        self.coil_ohms = 0.0 if "coil" in self.without else float(match["coil_ohms"])
        self.store = float(parameters["store_f"])

    # Stage

    def _table(self, name, amplitude, stage_volts):
        return bilinear(self.amplitudes, self.volts_axis, self.tables[name], amplitude, stage_volts)

    def _leak(self, values, stage_volts):
        return float(np.interp(stage_volts, self.volts_axis, values))

    def switch(self, amplitude, stage_volts):
        """(resistance, on_volts) of the bridge path: the gates see half the drive on top of half the stage
        voltage, so the path closes once the drive reaches twice the threshold less the stage voltage."""
        conductance = max(self._table("conductance_s", amplitude, stage_volts), 0.0)
        resistance = math.inf if conductance <= 0 else 1 / conductance
        return resistance, 2 * self.threshold - stage_volts

    def stage(self, amplitude, stage_volts, losses=False):
        """One stage at a differential pin amplitude: DC output current, input admittance at the pins,
        and its powers (bridge forward and reverse conduction, loss element, rest leakage)."""
        drive = amplitude * (1.0 if "plates" in self.without else self.division)
        resistance, on_volts = self.switch(amplitude, stage_volts)
        if "conduction" in self.without and math.isfinite(resistance):
            resistance = 1e-6
        current, power = bridge(drive, stage_volts, resistance, on_volts)
        forward, reverse = bridge_losses(drive, stage_volts, resistance, on_volts) if losses else (0.0, 0.0)
        loss_conductance = self._table("loss_conductance_s", amplitude, stage_volts)
        rest = self._leak(self.rest_leak, stage_volts) + self._leak(self.well_leak, stage_volts)
        if "reverse" in self.without:
            loss_conductance, rest, reverse = 0.0, 0.0, 0.0
            current, power = bridge(drive, stage_volts, resistance, max(on_volts, stage_volts))
        loss = loss_conductance * amplitude ** 2 / 2
        admittance = complex(2 * (power + loss) / amplitude ** 2, self._table("susceptance_s", amplitude, stage_volts))
        return {"current": current - rest, "admittance": admittance, "forward": forward,
                "reverse": reverse, "loss_element": loss, "rest": rest * stage_volts, "drive": drive,
                "resistance": resistance, "on_volts": on_volts}

    # Chain and match

    def chip(self, amplitude, vout, losses=False):
        """The three stages in parallel at the pins, each across a third of the output."""
        stage = self.stage(amplitude, vout / STAGES, losses)
        return stage, STAGES * stage["admittance"]

    def pins(self, prf_dbm, vout):
        """Differential pin amplitude with the chain at vout: the antenna's open-circuit voltage divided
        between the source, coil and the shunt capacitor in parallel with the chip's admittance at that amplitude."""
        open_volts = math.sqrt(8 * SOURCE_OHMS * available_watts(prf_dbm))
        source = SOURCE_OHMS + self.coil_ohms + 1j * self.omega * self.inductance

        def mismatch(amplitude):
            load = 1 / (1j * self.omega * self.shunt + self.chip(amplitude, vout)[1])
            return abs(open_volts * load / (source + load)) - amplitude

        low, high = 1e-3, 4 * open_volts + 1.0
        levels = np.geomspace(low, high, 40)
        values = [mismatch(level) for level in levels]
        for index in range(len(levels) - 1):
            if values[index] >= 0 > values[index + 1]:
                return brentq(mismatch, levels[index], levels[index + 1], xtol=1e-7)
        raise ModelError(f"no pin amplitude balances the match at {prf_dbm} dBm and {vout:.4f} V")

    def aux(self, vout):
        if "aux" in self.without:
            return 0.0
        return float(np.interp(vout, self.aux_volts, self.aux_current))

    def substrate(self, vout):
        """Deep n-well to substrate leakage of the three stages, drawn at the output. The testbench already
        weights each stage's junction by its level, so the table holds the output-equivalent current."""
        return self._leak(self.substrate_leak, vout / STAGES)

    def demand(self, vout, rload, iload):
        return vout / rload + iload + self.aux(vout) + (0.0 if "reverse" in self.without else self.substrate(vout))

    def operate(self, prf_dbm, rload, iload):
        """Output voltage at which the chain's current meets the load, the limiter and monitor, and the leakage,
        or zero when the chain cannot hold any output.

        The bridge's gate drive grows with the stage voltage, so near its threshold the chain can balance both
        at a low output and at a higher one. The highest stable balance is taken, as a precharged store finds it."""
        def surplus(vout):
            return self.chip(self.pins(prf_dbm, vout), vout)[0]["current"] - self.demand(vout, rload, iload)

        levels = np.linspace(0.005, 2.0, 100)
        values = [surplus(level) for level in levels]
        for index in reversed(range(len(levels) - 1)):
            if values[index] >= 0 > values[index + 1]:
                return brentq(surplus, levels[index], levels[index + 1], xtol=1e-7)
        if values[-1] >= 0:
            raise ModelError(f"the chain still gains current at {levels[-1]} V at {prf_dbm} dBm")
        return 0.0

    def point(self, prf_dbm, rload, iload):
        """PCE, ripple and the power split at one input power and load."""
        found = self.operate(prf_dbm, rload, iload)
        vout = max(found, 1e-4)
        amplitude = self.pins(prf_dbm, vout)
        stage, admittance = self.chip(amplitude, vout, losses=True)
        available = available_watts(prf_dbm)
        open_volts = math.sqrt(8 * SOURCE_OHMS * available)
        load = 1 / (1j * self.omega * self.shunt + admittance)
        series = abs(open_volts / (SOURCE_OHMS + self.coil_ohms + 1j * self.omega * self.inductance + load))
        delivered = vout * (vout / rload + iload)

        # Split the available power; the plate resistance sits inside the stage's measured input power
        plates = 0.0
        if "plates" not in self.without:
            plates = STAGES * 2 * (amplitude * abs(stage["admittance"])) ** 2 * self.plate_ohms / 2
        leakage = STAGES * (stage["reverse"] + stage["loss_element"] + stage["rest"])
        if "reverse" not in self.without:
            leakage += vout * self.substrate(vout)
        split = {
            "mismatch": available - series ** 2 * (self.coil_ohms + load.real) / 2,
            "coil": series ** 2 * self.coil_ohms / 2,
            "conduction": STAGES * stage["forward"],
            "reverse": leakage - plates,
            "plates": plates,
            "aux": vout * self.aux(vout),
            "load": delivered,
        }

        # Ripple: the store alone feeds the demand while the switches are open
        angle = conduction_angle(stage["on_volts"], stage["drive"])
        closed = 0.0 if angle is None or not math.isfinite(stage["resistance"]) else (math.pi - 2 * angle) / math.pi
        ripple = self.demand(vout, rload, iload) * (1 - closed) / (2 * float(self.parameters["frequency_hz"])) / self.store
        return {"pce_pct": 100 * delivered / available, "vout_v": vout, "ripple_v": ripple if found else math.nan,
                "pin_amplitude_v": amplitude,
                "chip_admittance": admittance, "split_w": split, "unaccounted_w": available - sum(split.values()),
                "available_w": available}


def loss_budget(parameters, prf_dbm, rload, iload):
    """Available power split among the mechanisms at one point, in percent of the available power, and the
    PCE with each mechanism taken out alone (the match held as tuned)."""
    model = Harvester(parameters)
    base = model.point(prf_dbm, rload, iload)
    shares = {name: 100 * watts / base["available_w"] for name, watts in base["split_w"].items()}
    alone = {}
    for mechanism in ("coil", "conduction", "reverse", "plates", "aux"):
        try:
            alone[mechanism] = Harvester(parameters, without=[mechanism]).point(prf_dbm, rload, iload)["pce_pct"]
        except ModelError:
            alone[mechanism] = None
    return base, shares, alone
