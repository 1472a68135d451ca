"""RF bench: PCE, output, power-good and device stress at one input power and load"""

import argparse
import math
import os
import sys
from pathlib import Path

import harvest

RUNS = 6
LOW_VOLTS, HIGH_VOLTS = 0.05, 2.0
BALANCE_VOLTS = 1.235
TOLERANCE, FINISH = 0.01, 0.25


def balanced_figures(trials, allowed, period, rload, iload, available):
    """The trial nearest the balance among those whose store current is within allowed(volts), with its
    PCE in percent, mean VOUT and PG, or None where no trial is within.

    A held store that takes current (a positive surplus) counts it as energy the store would gain."""
    good = [trial for trial in trials if abs(trial["surplus"]) <= allowed(trial["volts"])]
    if not good:
        return None
    best = min(good, key=lambda trial: abs(trial["surplus"]))
    waves, stop = best["waves"], best["stop"]
    start = stop - harvest.AVERAGED * period
    time, vout = waves["time"], waves["v(vout)"]
    delivered = harvest.delivered_watts(time, vout, start, stop, rload, iload) + best["volts"] * best["surplus"]
    return best, {"pce_pct": 100 * delivered / available, "vout_v": harvest.average(time, vout, start, stop),
                  "pg_high": int(harvest.pg_high(waves))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, help="first precharge in volts (default: from the load)")
    parser.add_argument("--rf-off", action="store_true", help="zero source amplitude, a check of the method")
    parser.add_argument("--carrier", type=float, default=harvest.FREQUENCY, help="carrier frequency in Hz")
    parser.add_argument("--free", type=float, help="after the balance, let the store run free this many seconds")
    parser.add_argument("--impedance", action="store_true", help="also print the chip's input impedance and the match's resonance")
    options = parser.parse_args()

    prf_dbm, rload, iload, reference = (harvest.parameter(name) for name in ("prf_dbm", "rload", "iload", "vref"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    saves = harvest.save_lines(devices, ["vout", "pg"])
    if options.impedance:
        saves.append(".save v(xant.coilp) v(xant.coiln)")
    fixes = harvest.diode_fixes(devices)
    available = harvest.available_watts(prf_dbm)
    period = 1 / options.carrier
    rf_on = 0 if options.rf_off else 1

    # Guess the first precharge from the load
    first = options.start
    if first is None:
        first = BALANCE_VOLTS if rload > 1e9 else min(BALANCE_VOLTS, math.sqrt(0.35 * available * rload))

    store = harvest.HeldStore(header, fixes, saves, folder, reference, carrier=options.carrier, rf_on=rf_on)
    trials, demand = store.trials, store.demand

    def allowed(precharge):
        """Largest store current that counts as a balance at a precharge: 1 % of the load current."""
        return TOLERANCE * (precharge / rload + iload)

    def measure(precharge):
        return store.measure(precharge, allowed(precharge))

    # Trial at the guess, then bracket the balance and close in on it
    while len(trials) < RUNS:
        if not trials:
            guess = first
        else:
            readings = [(trial["volts"], trial["surplus"], trial["supplied"]) for trial in trials]
            guess = harvest.next_precharge(readings, demand, LOW_VOLTS, HIGH_VOLTS, meet=store.meet)
            if guess is None:
                tried = ", ".join(f"{trial['volts']:.4f} V ({trial['surplus']:+.3g} A)" for trial in trials)
                print(f"no balance between {LOW_VOLTS} and {HIGH_VOLTS} V: the store takes {tried}, "
                      "so no figure is printed", file=sys.stderr)
                return 0
            if any(abs(guess - trial["volts"]) < 1e-9 for trial in trials):
                print("the search repeats a trial", file=sys.stderr)
                break
        if measure(guess) is None:
            print(f"the trial at {guess:.6f} V has not settled within {harvest.TRIAL_CYCLES + harvest.EXTENSIONS * harvest.EXTEND_CYCLES} cycles, "
                  "so no figure is printed", file=sys.stderr)
            return 0
        if abs(trials[-1]["surplus"]) <= FINISH * allowed(trials[-1]["volts"]):
            break

    found = balanced_figures(trials, allowed, period, rload, iload, available)
    if found is None:
        print(f"no balance within {TOLERANCE:.0%} of the load current in {len(trials)} trials, so no figure is printed",
              file=sys.stderr)
        return 0

    # Report the balanced run
    best, figures = found
    waves, stop = best["waves"], best["stop"]
    start = stop - harvest.AVERAGED * period
    time = waves["time"]
    stress, device = harvest.vpair_max(devices, waves, start, stop)
    print(f"balanced at {best['volts']:.6f} V after {len(trials)} trials; largest terminal pair on {device}", file=sys.stderr)
    print(f"pce_pct = {figures['pce_pct']:.4f}")
    print(f"vout_v = {figures['vout_v']:.5f}")
    print(f"pg_high = {figures['pg_high']}")
    print(f"vpair_max_v = {stress:.5f}")

    # Read the chip's input from the fundamental, less the match's shunt capacitor
    if options.impedance:
        inductance, coil_ohms, shunt = harvest.match_parts()
        omega = 2 * math.pi * options.carrier
        volts = harvest.fundamental(time, waves["v(rfp)"] - waves["v(rfn)"], start, stop, options.carrier)
        legs = (waves["v(xant.coilp)"] - waves["v(rfp)"] - waves["v(xant.coiln)"] + waves["v(rfn)"]) / (2 * coil_ohms)
        admittance = harvest.fundamental(time, legs, start, stop, options.carrier) / volts - 1j * omega * shunt
        resistance, capacitance = 1 / admittance.real, admittance.imag / omega
        resonance = harvest.resonance_hz(resistance, capacitance + shunt, inductance)
        print(f"chip_rin_ohm = {resistance:.1f}")
        print(f"chip_cin_ff = {capacitance * 1e15:.2f}")
        if resonance is None:
            print("the match does not resonate with this input, so resonance_mhz is not printed", file=sys.stderr)
        else:
            print(f"resonance_mhz = {resonance / 1e6:.2f}")
        print(f"mismatch_db = {harvest.mismatch_db(resistance, capacitance + shunt, inductance, coil_ohms, options.carrier):.3f}")

    # Let the store run free from the balanced state, a check of the method
    if options.free:
        levels = dict(best["means"], vout=best["volts"])
        netlist, analysis = harvest.macro_deck("free run", header, levels, [".save v(vout) v(pg)"], options.free,
                                               rf_on=rf_on, carrier=options.carrier, points_per_cycle=20)
        netlist += f"\n.nodeset v(xdut.ok)={best['volts']:.6f}"
        free = harvest.run_spice(netlist, folder, "free", analysis, fixes)[0]
        ends = free["time"][-1]
        for share in (0.1, 0.3, 1.0):
            at = share * ends
            level = harvest.average(free["time"], free["v(vout)"], at - harvest.AVERAGED * period, at)
            print(f"free run: VOUT {level:.5f} V at {at * 1e6:.2f} us", file=sys.stderr)
        print(f"vout_free_v = {harvest.average(free['time'], free['v(vout)'], ends - harvest.AVERAGED * period, ends):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
