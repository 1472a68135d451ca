"""Model testbench: block simulations, the harvester model, and the transistors at -14 and -10 dBm"""

import argparse
import concurrent.futures
import itertools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

import harvest

sys.path.insert(0, str(harvest.ROOT / "model"))
import harvester  # noqa: E402

AMPLITUDES = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6]
STAGE_VOLTS = [0.03, 0.06, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45]
AUX_VOLTS = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.05, 1.1, 1.15, 1.18, 1.2, 1.22,
             1.24, 1.26, 1.3, 1.4, 1.5]
CYCLES, AVERAGED, POINTS = 300, 100, 40
GRID_RUNS = 2
SETTLED = 0.05
POINTS_COMPARED = [(-14, 33000.0, 0.0), (-10, 33000.0, 0.0)]


# Block decks

def stage_grid_deck(header, cases):
    """Stages driven by an ideal differential sine at the pins, each across a held stage voltage."""
    period = 1 / harvest.FREQUENCY
    lines = ["* stage grid", header]
    saves, levels = [], []
    for index, (amplitude, volts) in enumerate(cases):
        lines += [f"VP{index} P{index} 0 SIN(0 {amplitude / 2:.6g} {harvest.FREQUENCY:.9g})",
                  f"VN{index} N{index} 0 SIN(0 {-amplitude / 2:.6g} {harvest.FREQUENCY:.9g})",
                  f"VH{index} H{index} 0 {volts:.6g}",
                  f"XS{index} P{index} N{index} 0 H{index} 0 rect_stage"]
        saves += [f"i(vp{index})", f"i(vn{index})", f"i(vh{index})"]
        levels += [f"v(xs{index}.a)={volts / 2:.6g}", f"v(xs{index}.b)={volts / 2:.6g}"]
    lines += [".ic " + " ".join(levels), ".save " + " ".join(saves)]
    step = period / POINTS
    return "\n".join(lines), f"tran {step:.6g} {CYCLES * period:.12g} 0 {step:.6g}"


def rest_deck(header):
    """A stage with RF off across each stage voltage, and the well junctions of a stage."""
    lines = ["* stage at rest", header]
    for index, volts in enumerate(STAGE_VOLTS):
        lines += [f"VR{index} R{index} 0 {volts:.6g}", f"XS{index} 0 0 0 R{index} 0 rect_stage",
                  f"VW{index} W{index} 0 {volts:.6g}", f"XW{index} 0 W{index} 0 stage_wells"]
        for level in range(1, harvester.STAGES + 1):
            lines += [f"VU{index}_{level} U{index}_{level} 0 {level * volts:.6g}",
                      f"XU{index}_{level} U{index}_{level} U{index}_{level} 0 stage_wells"]
    return "\n".join(lines)


def division_deck(header, plate):
    """Small-signal drive of a stage at rest, and one coupling capacitor alone."""
    width, length = plate
    lines = ["* stage division", header,
             "VP P 0 DC 0 AC 0.5", "VN N 0 DC 0 AC -0.5", "VH H 0 0.2", "XS P N 0 H 0 rect_stage",
             "VC C 0 DC 0 AC 1", f"XC C 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}"]
    return "\n".join(lines), f"ac lin 1 {harvest.FREQUENCY:.9g} {harvest.FREQUENCY:.9g}"


def aux_deck(header, volts):
    """Bias, limiter and power-good monitor with the kit inverter on PG, at a held output."""
    return "\n".join([
        "* limiter and monitor current", header,
        "VOUT VOUT 0 {:.6f}".format(volts),
        "VREF VREF_SRC 0 {vref}", "RREF VREF_SRC VREF_IN 10k",
        "XBIAS VOUT IBL IBP OK 0 bias",
        "XLIM VOUT VREF_IN IBL OK 0 limiter",
        "XPGDIV VOUT TAPR TAPF 0 pg_div",
        "XPGMON VOUT TAPR TAPF VREF_IN IBP PG 0 pg_monitor",
        "XPGLOAD PG 0 0 VOUT VOUT PG_B sky130_fd_sc_hd__inv_1",
        f".nodeset v(ok)={volts:.6f}",
    ])


# Readings

def coupling_plate(netlist_text):
    """Width and length of the MIM capacitor on the stage's RFP pin, read from the stage under test."""
    inside = False
    for line in harvest.logical_lines(netlist_text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == "rect_stage"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in words and "rfp" in words[1:3]:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise harvest.BenchError(f"the coupling capacitor has no plain W and L: {line!r}") from None
    raise harvest.BenchError("no MIM capacitor on RFP in rect_stage")


def stage_readings(waves, cases):
    """Mean output current, its drift over the window before, and the admittance at the pins of each case."""
    time = waves["time"]
    period = 1 / harvest.FREQUENCY
    stop = time[-1]
    readings = []
    for index, (amplitude, _) in enumerate(cases):
        current = harvest.point_average(time, waves[f"i(vh{index})"], stop - AVERAGED * period, stop)
        before = harvest.point_average(time, waves[f"i(vh{index})"], stop - 2 * AVERAGED * period, stop - AVERAGED * period)
        pins = (waves[f"i(vn{index})"] - waves[f"i(vp{index})"]) / 2
        phasor = harvest.fundamental(time, pins, stop - AVERAGED * period, stop, harvest.FREQUENCY)
        admittance = phasor / (-1j * amplitude)
        readings.append({"current": current, "before": before, "admittance": admittance})
    return readings


def printed(log, names):
    """Values that ngspice printed as 'name = value', in the order of the names asked for."""
    found = {name.lower(): value for name, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.M)}
    values = []
    for name in names:
        try:
            values.append(float(found[name.lower()]))
        except (KeyError, ValueError):
            raise harvest.BenchError(f"ngspice printed no number for {name}") from None
    return values


# Extraction

def fit_threshold(cases, readings, rest, division):
    """The bridge threshold that best gives each conducting case's input power from its output current,
    with no loss element."""
    used = [(amplitude, volts, reading["current"] + np.interp(volts, STAGE_VOLTS, rest), reading["admittance"].real)
            for (amplitude, volts), reading in zip(cases, readings) if reading["current"] > 2e-6]
    if len(used) < 5:
        raise harvest.BenchError(f"only {len(used)} stage cases conduct, too few to read the threshold")

    def error(threshold):
        total = 0.0
        for amplitude, volts, current, conductance in used:
            drive, on_volts = division * amplitude, 2 * threshold - volts
            unit_current, unit_power = harvester.bridge(drive, volts, 1.0, on_volts)
            measured = conductance * amplitude ** 2 / 2
            if unit_current <= 0:
                total += 1.0
                continue
            total += (unit_power / unit_current * current / measured - 1) ** 2
        return total

    found = minimize_scalar(error, bounds=(0.05, 0.8), method="bounded", options={"xatol": 1e-4})
    return float(found.x)


def switch_tables(cases, readings, rest, division, threshold):
    """Switch conductance and loss-element conductance on the grid, so that the bridge gives each case's
    output current and the two together its input power (Wong and Chen size R and the loss element so).

    Just above the threshold the switch window is so short that the stage's subthreshold current asks for a
    huge conductance. A switch conducts no better at a weaker drive, so each conductance is held to the one
    at the next amplitude up, and the loss element takes what that leaves of the input power."""
    shape = (len(AMPLITUDES), len(STAGE_VOLTS))
    conductance, loss, susceptance = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    units, measured = {}, {}
    for (amplitude, volts), reading in zip(cases, readings):
        row, column = AMPLITUDES.index(amplitude), STAGE_VOLTS.index(volts)
        drive, on_volts = division * amplitude, 2 * threshold - volts
        needed = reading["current"] + float(np.interp(volts, STAGE_VOLTS, rest))
        unit_current, unit_power = harvester.bridge(drive, volts, 1.0, on_volts)
        if needed > 0 and unit_current > 0:
            conductance[row, column] = needed / unit_current
        units[row, column] = unit_power
        measured[row, column] = reading["admittance"].real * amplitude ** 2 / 2
        susceptance[row, column] = reading["admittance"].imag

    # Hold the conductance to the next amplitude's
    for row in reversed(range(len(AMPLITUDES) - 1)):
        conductance[row] = np.minimum(conductance[row], conductance[row + 1])

    for (row, column), unit_power in units.items():
        amplitude = AMPLITUDES[row]
        loss[row, column] = 2 * (measured[row, column] - conductance[row, column] * unit_power) / amplitude ** 2
    return conductance, loss, susceptance


def extract(folder, header, netlist_text, pool):
    """Run the block simulations at this corner on a pool of workers and return the model's parameters."""
    folder = Path(folder)
    cases = list(itertools.product(AMPLITUDES, STAGE_VOLTS))
    parts = [cases[start::GRID_RUNS] for start in range(GRID_RUNS)]
    plate = coupling_plate(netlist_text)

    def grid(part_index):
        netlist, analysis = stage_grid_deck(header, parts[part_index])
        waves, _ = harvest.run_spice(netlist, folder, f"stage_grid{part_index}", analysis, minutes=60)
        return stage_readings(waves, parts[part_index])

    def rest():
        netlist = rest_deck(header)
        names = [f"i(vr{index})" for index in range(len(STAGE_VOLTS))]
        names += [f"i(vw{index})" for index in range(len(STAGE_VOLTS))]
        names += [f"i(vu{index}_{level})" for level in range(1, harvester.STAGES + 1) for index in range(len(STAGE_VOLTS))]
        fixes = [f"altermod {path}:{model} {alters}" for path, model, alters in well_diodes(netlist)]
        steps = "op\n" + "\n".join(f"print {name}" for name in names)
        _, log = harvest.run_spice(netlist, folder, "stage_rest", steps, fixes, write=False)
        return dict(zip(names, printed(log, names)))

    def division():
        netlist, analysis = division_deck(header, plate)
        steps = ["let division = mag(v(xs.a)-v(xs.b))", "let plate = real(-1/i(vc))",
                 "print division", "print plate"]
        _, log = harvest.run_spice(netlist, folder, "division", analysis + "\n" + "\n".join(steps), write=False)
        return printed(log, ["division", "plate"])

    def aux(volts):
        _, log = harvest.run_spice(aux_deck(header, volts), folder, f"aux_{volts:.2f}", "op\nprint i(vout)", write=False)
        return -printed(log, ["i(vout)"])[0]

    print(f"model: block simulations in {folder}", file=sys.stderr, flush=True)
    grids = [pool.submit(grid, index) for index in range(GRID_RUNS)]
    resting, dividing = pool.submit(rest), pool.submit(division)
    drawn = [pool.submit(aux, volts) for volts in AUX_VOLTS]
    grid_readings = [reading.result() for reading in grids]
    rest_log, division_log, aux_current = resting.result(), dividing.result(), [job.result() for job in drawn]

    # Stage at rest and wells; the stage's own source takes the rest current, so a delivered current is negative
    count = len(STAGE_VOLTS)
    rest_current = [-rest_log[f"i(vr{index})"] for index in range(count)]
    well_total = [rest_log[f"i(vw{index})"] for index in range(count)]
    substrate = {level: [rest_log[f"i(vu{index}_{level})"] for index in range(count)]
                 for level in range(1, harvester.STAGES + 1)}
    substrate_self = [-value for value in substrate[1]]
    well = [-total - own for total, own in zip(well_total, substrate_self)]
    substrate_equivalent = [sum(-substrate[level][index] * level for level in substrate) / harvester.STAGES
                            for index in range(count)]

    # Divider of the coupling capacitors and the plate resistance of one capacitor
    division, plate_ohms = division_log

    # Reassemble the grid in case order
    readings = {}
    for part, found in zip(parts, grid_readings):
        readings.update(dict(zip(part, found)))
    ordered = [readings[case] for case in cases]
    drifting = [(case, reading) for case, reading in zip(cases, ordered)
                if abs(reading["current"] - reading["before"]) > SETTLED * abs(reading["current"]) + 50e-9]
    for (amplitude, volts), reading in drifting:
        print(f"model: stage case {amplitude} V, {volts} V still drifts: {reading['before']:.4g} A, then "
              f"{reading['current']:.4g} A", file=sys.stderr)

    threshold = fit_threshold(cases, ordered, rest_current, division)
    conductance, loss, susceptance = switch_tables(cases, ordered, rest_current, division, threshold)
    # The parent's RF bus wire loads sit across the pins beside the match's shunt capacitor
    inductance, coil_ohms, shunt = harvest.match_parts()
    shunt += harvest.rf_wire_farads()
    return {
        "frequency_hz": harvest.FREQUENCY,
        "store_f": harvest.STORE,
        "match": {"inductance_h": inductance, "coil_ohms": 2 * coil_ohms, "shunt_f": shunt},
        "stage": {
            "threshold_v": threshold, "division": division, "plate_ohms": plate_ohms,
            "amplitudes_v": AMPLITUDES, "stage_volts": STAGE_VOLTS,
            "conductance_s": conductance.tolist(), "loss_conductance_s": loss.tolist(),
            "susceptance_s": susceptance.tolist(),
            "rest_leak_a": rest_current, "well_leak_a": well, "substrate_leak_a": substrate_equivalent,
        },
        "aux": {"vout_v": AUX_VOLTS, "current_a": aux_current},
    }


def well_diodes(netlist):
    """(path, model, alterations) of the well diodes below each stage_wells instance of a deck."""
    paths = [word.lower() for word in re.findall(r"^(X\S+)\s.*stage_wells\s*$", netlist, re.M)]
    return [(f"{path}.{name}", *harvest.DIODE_MODELS[model]) for path in paths
            for name, model in (("xdpw", "sky130_fd_pr__model__parasitic__diode_pw2dn"),
                                ("xdsub", "sky130_fd_pr__model__parasitic__diode_ps2dn"))]


# Transistors

def agreement(modelled, measured):
    """Largest difference in percentage points between model and transistor PCE over the compared points."""
    if not modelled or len(modelled) != len(measured):
        raise harvest.BenchError(f"{len(modelled)} model points for {len(measured)} transistor points")
    return max(abs(model - transistor) for model, transistor in zip(modelled, measured))


def transistor_pce(folder, prf_dbm, rload, iload, start=None):
    """The rf testbench's PCE search at one point, in its own folder, from a first precharge in volts
    (by default the rf testbench's own guess)."""
    folder = Path(folder) / f"rf_{prf_dbm:+g}dbm"
    folder.mkdir(parents=True, exist_ok=True)
    # Give the point to the decks as the corner header's parameters, as signoff does for a row's conditions
    header = folder / "header.spice"
    header.write_text(Path(os.environ["SIGNOFF_HEADER"]).read_text()
                      + f"\n.param prf_dbm={prf_dbm:g} rload={rload:g} iload={iload:g}\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_PRF_DBM=f"{prf_dbm:g}",
                       SIGNOFF_RLOAD=f"{rload:g}", SIGNOFF_ILOAD=f"{iload:g}")
    with open(folder / "rf.log", "w") as log:
        command = [sys.executable, str(harvest.ROOT / "benches" / "rf.py"), *([f"--start={start:.6f}"] if start is not None else [])]
        done = subprocess.run(command, env=environment,
                              stdout=subprocess.PIPE, stderr=log, text=True, cwd=harvest.ROOT)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode or "pce_pct" not in figures:
        raise harvest.BenchError(f"the rf search at {prf_dbm} dBm gave no PCE (see {folder / 'rf.log'})")
    return float(figures["pce_pct"]), float(figures["vout_v"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="use this parameter file instead of the block simulations")
    parser.add_argument("--no-transistors", action="store_true", help="skip the rf searches")
    parser.add_argument("--pool", type=int, default=1, help="simulations at a time")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, _ = harvest.bench_header()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    # Run the block simulations, then the two searches from the model's balance, on one pool. In the
    # clean-clone run at commit 94b1e6d the searches took 20 trial runs over the three corners, against
    # 23 from the rf testbench's own first guess
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.pool)) as pool:
        if options.parameters:
            parameters = harvester.load(options.parameters)
        else:
            parameters = harvester.check(extract(folder, header, netlist_text, pool))
            parameters["source"] = (f"written by benches/model.py from block simulations at corner "
                                    f"{os.environ.get('SIGNOFF_CORNER', 'unknown')}")
            (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
        model = harvester.Harvester(parameters)
        print(f"model: threshold {parameters['stage']['threshold_v']:.4f} V, division "
              f"{parameters['stage']['division']:.4f}, plate {parameters['stage']['plate_ohms']:.3f} ohm", file=sys.stderr)
        modelled = [model.point(*point) for point in POINTS_COMPARED]
        searches = [] if options.no_transistors else [pool.submit(transistor_pce, folder, *point, start=found["vout_v"])
                                                      for point, found in zip(POINTS_COMPARED, modelled)]
        measured = [search.result() for search in searches]

    # Figures
    for (prf_dbm, _, _), point in zip(POINTS_COMPARED, modelled):
        tag = f"m{abs(prf_dbm)}"
        print(f"model_pce_{tag}_pct = {point['pce_pct']:.4f}")
        print(f"model_vout_{tag}_v = {point['vout_v']:.5f}")
        print(f"model_ripple_{tag}_mv = {1e3 * point['ripple_v']:.4f}")
        print(f"model: {prf_dbm} dBm pin amplitude {point['pin_amplitude_v']:.4f} V, chip admittance "
              f"{point['chip_admittance'].real * 1e6:.2f} + j{point['chip_admittance'].imag * 1e6:.2f} uS", file=sys.stderr)
    for (prf_dbm, _, _), (pce, vout) in zip(POINTS_COMPARED, measured):
        tag = f"m{abs(prf_dbm)}"
        print(f"rf_pce_{tag}_pct = {pce:.4f}")
        print(f"rf_vout_{tag}_v = {vout:.5f}")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "points": []}
    for index, ((prf_dbm, rload, iload), point) in enumerate(zip(POINTS_COMPARED, modelled)):
        entry = {"prf_dbm": prf_dbm, "rload": rload, "iload": iload, "model_pce_pct": point["pce_pct"],
                 "model_vout_v": point["vout_v"]}
        if measured:
            entry.update(rf_pce_pct=measured[index][0], rf_vout_v=measured[index][1])
        record["points"].append(entry)
    if measured:
        error = agreement([point["pce_pct"] for point in modelled], [pce for pce, _ in measured])
        record["pce_err_pp"] = error
        print(f"pce_err_pp = {error:.4f}")
    (folder / "model_record.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (harvest.BenchError, harvester.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
