"""RF bench: PCE, output, power-good and device stress at one input power and load"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import harvest

CYCLES, AVERAGED, RUNS = 300, 100, 6
LOW_VOLTS, HIGH_VOLTS = 0.05, 2.0
BALANCE_VOLTS = 1.235
TOLERANCE, FINISH = 0.01, 0.25


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, help="first precharge in volts (default: from the load)")
    parser.add_argument("--rf-off", action="store_true", help="zero source amplitude, a check of the method")
    options = parser.parse_args()

    prf_dbm, rload, iload, reference = (harvest.parameter(name) for name in ("prf_dbm", "rload", "iload", "vref"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    saves = harvest.save_lines(devices, ["vout", "pg"]) + [".save i(vhold)"]
    fixes = harvest.diode_fixes(devices)
    available = harvest.available_watts(prf_dbm)
    start, stop = (CYCLES - AVERAGED) * harvest.PERIOD, CYCLES * harvest.PERIOD
    rf_on = 0 if options.rf_off else 1

    # Guess the first precharge from the load
    first = options.start
    if first is None:
        first = BALANCE_VOLTS if rload > 1e9 else min(BALANCE_VOLTS, math.sqrt(0.35 * available * rload))

    def demand(volts):
        """Current the held store supplies with RF off (load, limiter, monitor and bias) at each voltage,
        from an operating point each, with the bias steered to its running state."""
        nonlocal runs
        runs += 1
        netlist, _ = harvest.macro_deck("load curve", header, {}, [".save i(vhold)"], stop, rf_on=0, hold=volts[0])
        netlist += f"\n.nodeset v(xdut.ok)={max(volts):.6f}"
        steps = " ".join(f"{volt:.12g}" for volt in volts)
        analysis = f"foreach level {steps}\nalter vhold dc = $level\nop\nprint i(vhold)\nend"
        _, log = harvest.run_spice(netlist, folder, f"load{runs}", analysis, fixes, write=False)
        found = [-float(value) for value in re.findall(r"^i\(vhold\) = (\S+)", log, re.M)]
        if len(found) != len(volts):
            raise harvest.BenchError(f"the load curve gave {len(found)} currents for {len(volts)} voltages")
        return found

    def allowed(precharge):
        """Largest store current that counts as a balance at a precharge: 1 % of the load current."""
        return TOLERANCE * (precharge / rload + iload)

    trials, runs = [], 0

    def measure(precharge):
        """Hold the store at the precharge and return the mean current it takes over the last cycles."""
        number = len(trials) + 1
        levels = harvest.stage_levels(precharge, resolved=False)
        del levels["vout"]
        netlist, analysis = harvest.macro_deck("rf trial", header, levels, saves, stop, rf_on=rf_on, hold=precharge)
        netlist += f"\n.nodeset v(xdut.ok)={precharge:.6f}"
        waves, _ = harvest.run_spice(netlist, folder, f"trial{number}", analysis, fixes)
        harvest.check_start(waves, max(precharge, reference))
        current = harvest.average(waves["time"], waves["i(vhold)"], start, stop)
        # Read the load with the same operating point as the load curve, so that the two agree
        trials.append((precharge, current, current + demand([precharge])[0], waves))
        print(f"trial {number}: store held at {precharge:.9f} V takes {current:+.4g} A", file=sys.stderr, flush=True)
        return current

    # Trial at the guess, then step on the rectifier's current against the load curve
    measure(first)
    while abs(trials[-1][1]) > FINISH * allowed(trials[-1][0]) and len(trials) < RUNS:
        readings = sorted(((precharge, supplied) for precharge, _, supplied, _ in trials),
                          key=lambda reading: abs(reading[0] - trials[-1][0]))[:2]
        guess = harvest.zoom(lambda volts: [supply - drawn for supply, drawn in
                                            zip(harvest.supply_line(readings, volts), demand(volts))], LOW_VOLTS, HIGH_VOLTS)
        if guess is None or any(abs(guess - precharge) < 1e-9 for precharge, *_ in trials):
            print("the rectifier's current meets the load curve nowhere new", file=sys.stderr)
            break
        measure(guess)

    good = [trial for trial in trials if abs(trial[1]) <= allowed(trial[0])]
    if not good:
        print(f"no balance within {TOLERANCE:.0%} of the load current in {len(trials)} runs, so no figure is printed",
              file=sys.stderr)
        return 0

    # Report the balanced run, counting the held store's current as its energy change
    precharge, current, _, waves = min(good, key=lambda trial: abs(trial[1]))
    time, vout = waves["time"], waves["v(vout)"]
    delivered = harvest.delivered_watts(time, vout, start, stop, rload, iload) + precharge * current
    stress, device = harvest.vpair_max(devices, waves, start, stop)
    print(f"balanced at {precharge:.6f} V after {len(trials)} runs; largest terminal pair on {device}", file=sys.stderr)
    print(f"pce_pct = {100 * delivered / available:.4f}")
    print(f"vout_v = {harvest.average(time, vout, start, stop):.5f}")
    print(f"pg_high = {int(harvest.pg_high(waves))}")
    print(f"vpair_max_v = {stress:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
