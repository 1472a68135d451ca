"""Model curves and loss budget for the datasheet"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
import harvester  # noqa: E402

sys.path.insert(0, str(ROOT / "doc" / "plots"))
from rows_table import fill  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = [("33 kohm", 33000.0, 0.0), ("3 uA", 1e12, 3e-6), ("20 uA", 1e12, 20e-6)]
POWERS = np.arange(-20.0, 0.01, 1.0)
RESISTANCES = np.geomspace(3e3, 1e6, 25)
BUDGET_CORNERS = ["tt", "ss_cold"]
MECHANISMS = [("mismatch", "Reflected at the match"), ("coil", "Match loss (coil)"),
              ("conduction", "Conduction in the bridge switches"),
              ("reverse", "Reverse leakage (reverse conduction, loss element, rest and well leakage)"),
              ("plates", "Coupling-capacitor plate resistance"), ("aux", "Limiter, monitor and bias current"),
              ("load", "Delivered to the load (model PCE)")]
TAKEN_OUT = {"coil": "Coil loss (Q = 40 to lossless)", "conduction": "Switch resistance (to 1 micro-ohm)",
             "reverse": "Reverse leakage (all four parts)",
             "plates": "Coupling-capacitor parasitics (plate resistance, and the divider set to 1)",
             "aux": "Limiter, monitor and bias current"}
CAPTION = "Model (model/harvester.py), parameters from block simulations by make model-curves"


def load(folder, corner):
    """Parameters and the transistor record of one corner, both written by the model testbench."""
    parameters = harvester.load(folder / f"parameters_{corner}.json")
    try:
        record = json.loads((folder / f"record_{corner}.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"model_curves: cannot read the record of {corner}: {error}")
    return parameters, record


def percent(value):
    return f"{value if abs(value) >= 0.005 else 0.0:.2f}"


def sweep(model, conditions):
    """PCE and ripple in millivolts at each (input power, load resistance, load current)."""
    pce, ripple = [], []
    for prf_dbm, rload, iload in conditions:
        point = model.point(prf_dbm, rload, iload)
        pce.append(point["pce_pct"])
        ripple.append(1e3 * point["ripple_v"])
        print(f"model_curves: {prf_dbm:+.0f} dBm, {rload:g} ohm, {iload:g} A: PCE {point['pce_pct']:.2f} %, "
              f"VOUT {point['vout_v']:.4f} V", flush=True)
    return np.array(pce), np.array(ripple)


def transistor_points(record):
    return [(point["prf_dbm"], point["rf_pce_pct"]) for point in record["points"] if "rf_pce_pct" in point]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of parameters_CORNER.json and record_CORNER.json")
    options = parser.parse_args()
    data = {corner: load(options.folder, corner) for corner in CORNERS}
    models = {corner: harvester.Harvester(parameters) for corner, (parameters, _) in data.items()}

    # Draw PCE and ripple against input power
    print("model_curves: PCE and ripple against input power", flush=True)
    figure, axes = plt.subplots(2, 3, figsize=(10, 6), sharex=True)
    for column, (label, rload, iload) in enumerate(LOADS):
        for corner, model in models.items():
            pce, ripple = sweep(model, [(prf_dbm, rload, iload) for prf_dbm in POWERS])
            axes[0, column].plot(POWERS, pce, color=COLOURS[corner], label=corner)
            axes[1, column].plot(POWERS, ripple, color=COLOURS[corner], label=corner)
            if rload == 33000.0 and iload == 0.0:
                points = transistor_points(data[corner][1])
                axes[0, column].plot([p for p, _ in points], [v for _, v in points], "o", color=COLOURS[corner],
                                     mfc="none", label=f"{corner} transistors")
        axes[0, column].set_title(label)
        axes[1, column].set_xlabel("Available input power (dBm)")
        for row in range(2):
            axes[row, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("PCE (%)")
    axes[1, 0].set_ylabel("Output ripple, peak to peak (mV)")
    axes[0, 0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"PCE and ripple against input power\n{CAPTION}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "model_power.png", dpi=90)
    plt.close(figure)

    # Draw PCE and ripple against load at -10 dBm
    print("model_curves: PCE and ripple against load at -10 dBm", flush=True)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, model in models.items():
        pce, ripple = sweep(model, [(-10, rload, 0.0) for rload in RESISTANCES])
        axes[0].semilogx(RESISTANCES / 1e3, pce, color=COLOURS[corner], label=corner)
        axes[1].semilogx(RESISTANCES / 1e3, ripple, color=COLOURS[corner], label=corner)
        for prf_dbm, value in transistor_points(data[corner][1]):
            if prf_dbm == -10:
                axes[0].plot([33], [value], "o", color=COLOURS[corner], mfc="none", label=f"{corner} transistors")
    axes[0].set_ylabel("PCE (%)")
    axes[1].set_ylabel("Output ripple, peak to peak (mV)")
    for axis in axes:
        axis.set_xlabel("Load resistance (kohm)")
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"PCE and ripple against load at -10 dBm\n{CAPTION}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "model_load.png", dpi=90)
    plt.close(figure)

    # Write the loss budget
    print("model_curves: loss budget at -10 dBm into 33 kohm", flush=True)
    lines = ["| Share of the available power at -10 dBm into 33 kohm | " + " | ".join(BUDGET_CORNERS) + " |",
             "| --- | " + " | ".join("---:" for _ in BUDGET_CORNERS) + " |"]
    budgets = {corner: harvester.loss_budget(data[corner][0], -10, 33000.0, 0.0) for corner in BUDGET_CORNERS}
    for key, label in MECHANISMS:
        lines.append(f"| {label} | " + " | ".join(f"{percent(budgets[corner][1][key])} %" for corner in BUDGET_CORNERS) + " |")
    lines.append("| Sum | " + " | ".join(f"{sum(budgets[corner][1].values()):.2f} %" for corner in BUDGET_CORNERS) + " |")
    transistors = {}
    for corner in BUDGET_CORNERS:
        found = [value for prf_dbm, value in transistor_points(data[corner][1]) if prf_dbm == -10]
        if not found:
            raise SystemExit(f"model_curves: the record of {corner} has no transistor PCE at -10 dBm")
        transistors[corner] = found[0]
    lines.append("| Transistor PCE (rf testbench, extracted stage and shunt) | "
                 + " | ".join(f"{transistors[corner]:.2f} %" for corner in BUDGET_CORNERS) + " |")
    lines += ["", "| PCE with one mechanism taken out alone, match held as tuned | " + " | ".join(BUDGET_CORNERS) + " |",
              "| --- | " + " | ".join("---:" for _ in BUDGET_CORNERS) + " |",
              "| None taken out | " + " | ".join(f"{budgets[corner][0]['pce_pct']:.2f} %" for corner in BUDGET_CORNERS) + " |"]
    for key, label in TAKEN_OUT.items():
        cells = []
        for corner in BUDGET_CORNERS:
            value = budgets[corner][2][key]
            cells.append("no balance" if value is None else f"{value:.2f} %")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    fill(ROOT / "doc" / "datasheet.md", "budget", "\n".join(lines), "model_curves")

    # Write the agreement table
    lines = ["| Corner | Model at -14 dBm | Transistors at -14 dBm | Model at -10 dBm | Transistors at -10 dBm | pce_err_pp |",
             "| --- | ---: | ---: | ---: | ---: | ---: |"]
    for corner in CORNERS:
        record = data[corner][1]
        cells = {point["prf_dbm"]: point for point in record["points"]}
        if set(cells) != {-14, -10} or "pce_err_pp" not in record:
            raise SystemExit(f"model_curves: the record of {corner} lacks a compared point")
        lines.append(f"| {corner} | " + " | ".join(
            f"{cells[prf]['model_pce_pct']:.2f} % ({cells[prf]['model_vout_v']:.3f} V) | "
            f"{cells[prf]['rf_pce_pct']:.2f} % ({cells[prf]['rf_vout_v']:.3f} V)" for prf in (-14, -10))
            + f" | {record['pce_err_pp']:.2f} pp |")
    lines += ["", "PCE and VOUT into 33 kohm from `make model-curves` (the model testbench at each corner, "
              "transistors on the extracted stage and shunt)."]
    fill(ROOT / "doc" / "datasheet.md", "agreement", "\n".join(lines), "model_curves")

    # Draw the loss budget
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    left = np.zeros(len(BUDGET_CORNERS))
    for key, label in MECHANISMS:
        shares = np.array([budgets[corner][1][key] for corner in BUDGET_CORNERS])
        axis.barh(BUDGET_CORNERS, shares, left=left, label=label.split(" (")[0])
        left += shares
    axis.set_xlabel("Share of the available power (%)")
    axis.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.25), ncol=3)
    axis.set_title(f"PCE loss budget at -10 dBm into 33 kohm\n{CAPTION}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "loss_budget.png", dpi=90)
    plt.close(figure)
    print("model_curves: done", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvester.ModelError as error:
        print(f"model_curves: {error}", file=sys.stderr)
        sys.exit(1)
