"""RF bench: PCE, output, power-good and device stress at one input power and load"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import harvest

CYCLES, AVERAGED, RUNS = 300, 100, 6
EXTEND_CYCLES, EXTENSIONS = 600, 4
SCALED_RANGE = 1.5
LOW_VOLTS, HIGH_VOLTS = 0.05, 2.0
BALANCE_VOLTS = 1.235
TOLERANCE, FINISH = 0.01, 0.25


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
    saves = harvest.save_lines(devices, ["vout", "pg"]) + [".save i(vhold)"]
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

    runs = 0

    def demand(volts):
        """Current the held store supplies with RF off (load, limiter, monitor and bias) at each voltage,
        from an operating point each, with the bias steered to its running state."""
        nonlocal runs
        runs += 1
        netlist, _ = harvest.macro_deck("load curve", header, {}, [".save i(vhold)"], CYCLES * period, rf_on=0,
                                        hold=volts[0], carrier=options.carrier)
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

    trials = []

    def start_levels(precharge):
        """Rectifier nodes from the settled trial nearest the precharge, scaled to it, or at thirds.

        Each stage's A and B settle well away from their midpoint at weak drive (about 80 % of the
        stage voltage at ss_cold, -14 dBm), over hundreds of cycles, so a scaled settled state
        shortens the trials near the balance. It is taken only within a factor of 1.5, because
        at a store of a few tens of millivolts A and B sit far above it."""
        nearest = min(trials, key=lambda trial: abs(math.log(trial["volts"] / precharge)), default=None)
        if nearest is None or not 1 / SCALED_RANGE <= precharge / nearest["volts"] <= SCALED_RANGE:
            levels = harvest.stage_levels(precharge, resolved=False)
            del levels["vout"]
            return levels
        scale = precharge / nearest["volts"]
        return {node: volts * scale for node, volts in nearest["means"].items() if node.startswith("xdut.xrect.")}

    def window_means(waves, stop):
        """Mean of every saved node over the last averaged cycles, less the held store."""
        return {name[2:-1]: harvest.average(waves["time"], values, stop - AVERAGED * period, stop)
                for name, values in waves.items() if name.startswith("v(") and name != "v(vout)"}

    def measure(precharge):
        """Hold the store at the precharge until the mean current it takes over the last cycles agrees with
        the cycles before, continuing from the window means of the run before. Returns the trial."""
        number = len(trials) + 1
        levels = start_levels(precharge)
        for segment in range(EXTENSIONS + 1):
            cycles = CYCLES if segment == 0 else EXTEND_CYCLES
            stop = cycles * period
            netlist, analysis = harvest.macro_deck("rf trial", header, levels, saves, stop, rf_on=rf_on, hold=precharge,
                                                   carrier=options.carrier)
            netlist += f"\n.nodeset v(xdut.ok)={precharge:.6f}"
            waves, _ = harvest.run_spice(netlist, folder, f"trial{number}_{segment}", analysis, fixes)
            harvest.check_start(waves, max(precharge, reference))
            earlier = harvest.average(waves["time"], waves["i(vhold)"], stop - 2 * AVERAGED * period, stop - AVERAGED * period)
            current = harvest.average(waves["time"], waves["i(vhold)"], stop - AVERAGED * period, stop)
            print(f"trial {number}.{segment}: store held at {precharge:.9f} V takes {current:+.4g} A "
                  f"(the cycles before {earlier:+.4g} A)", file=sys.stderr, flush=True)
            levels = window_means(waves, stop)
            if abs(current - earlier) <= allowed(precharge):
                break
        else:
            return None

        # Read the load with the same operating point as the load curve, so that the two agree
        trial = {"volts": precharge, "surplus": current, "supplied": current + demand([precharge])[0],
                 "waves": waves, "stop": stop, "means": levels}
        trials.append(trial)
        return trial

    # Trial at the guess, then bracket the balance and close in on it
    while len(trials) < RUNS:
        if not trials:
            guess = first
        else:
            readings = [(trial["volts"], trial["surplus"], trial["supplied"]) for trial in trials]
            guess = harvest.next_precharge(readings, demand, LOW_VOLTS, HIGH_VOLTS)
            if guess is None:
                tried = ", ".join(f"{trial['volts']:.4f} V ({trial['surplus']:+.3g} A)" for trial in trials)
                print(f"no balance between {LOW_VOLTS} and {HIGH_VOLTS} V: the store takes {tried}, "
                      "so no figure is printed", file=sys.stderr)
                return 0
            if any(abs(guess - trial["volts"]) < 1e-9 for trial in trials):
                print("the search repeats a trial", file=sys.stderr)
                break
        if measure(guess) is None:
            print(f"the trial at {guess:.6f} V has not settled within {CYCLES + EXTENSIONS * EXTEND_CYCLES} cycles, "
                  "so no figure is printed", file=sys.stderr)
            return 0
        if abs(trials[-1]["surplus"]) <= FINISH * allowed(trials[-1]["volts"]):
            break

    good = [trial for trial in trials if abs(trial["surplus"]) <= allowed(trial["volts"])]
    if not good:
        print(f"no balance within {TOLERANCE:.0%} of the load current in {len(trials)} trials, so no figure is printed",
              file=sys.stderr)
        return 0

    # Report the balanced run, counting the held store's current as its energy change
    best = min(good, key=lambda trial: abs(trial["surplus"]))
    waves, stop = best["waves"], best["stop"]
    start = stop - AVERAGED * period
    time, vout = waves["time"], waves["v(vout)"]
    delivered = harvest.delivered_watts(time, vout, start, stop, rload, iload) + best["volts"] * best["surplus"]
    stress, device = harvest.vpair_max(devices, waves, start, stop)
    print(f"balanced at {best['volts']:.6f} V after {len(trials)} trials; largest terminal pair on {device}", file=sys.stderr)
    print(f"pce_pct = {100 * delivered / available:.4f}")
    print(f"vout_v = {harvest.average(time, vout, start, stop):.5f}")
    print(f"pg_high = {int(harvest.pg_high(waves))}")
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
            level = harvest.average(free["time"], free["v(vout)"], at - AVERAGED * period, at)
            print(f"free run: VOUT {level:.5f} V at {at * 1e6:.2f} us", file=sys.stderr)
        print(f"vout_free_v = {harvest.average(free['time'], free['v(vout)'], ends - AVERAGED * period, ends):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
