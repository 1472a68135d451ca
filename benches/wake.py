"""Wake bench: the macro at 0 dBm from an empty store, onto a resting store, and after sags"""

import argparse
import concurrent.futures
import functools
import os
import sys
from pathlib import Path

import numpy as np

import harvest

REST_VOLTS = 1.2
SAG_VOLTS = [0.1, 0.5, 0.9]
# The wake from empty runs 10 us. A run of 6 us would cover the settling into the band (the cycle means
# last left it at 2.08 us) and PG's rise (3.22 us, ss_cold), but at tt the OTA's boost node SW went
# 0.0999 V above VOUT at 7.12 us, while VOUT still crept up from 1.1966 V at 6 us to 1.2035 V at 10 us,
# and a 6 us run missed that excursion.
WAKE_SECONDS, RETURN_SECONDS, RETURN_DELAY = 10e-6, 3.2e-6, 50e-9
LOW, HIGH = 1.14, 1.26
AVERAGED = 100
SETTLED_SPAN = 2e-6
LIMITER = "xdut.xlim"
CASES = ["empty", "rest", *(f"sag{level}" for level in SAG_VOLTS)]
WAKE_CASES = ["empty"]

# 20 points a carrier cycle, as the rf testbench's free run takes, because at 30 the wake from empty
# ran near the sign-off's 30-minute limit on a full machine
POINTS_PER_CYCLE = 20


def final_level(waves):
    """VOUT averaged over the last cycles of a run."""
    time = waves["time"]
    return harvest.average(time, waves["v(vout)"], time[-1] - AVERAGED * harvest.PERIOD, time[-1])


def settled(waves, span=SETTLED_SPAN):
    """1 when every cycle mean of VOUT over the last span lies in the regulation band and PG is high
    throughout it, with a summary of the span."""
    time, vout, pg = waves["time"], waves["v(vout)"], waves["v(pg)"]
    if time[-1] - time[0] < span:
        raise harvest.BenchError(f"a run of {(time[-1] - time[0]) * 1e6:.3g} us is shorter than the settled span")
    inside = time >= time[-1] - span
    ends, means = harvest.cycle_means(time[inside], vout[inside], harvest.PERIOD)
    if not np.all(np.isfinite(vout[inside])) or not np.all(np.isfinite(pg[inside])):
        raise harvest.BenchError("a wake wave holds a value that is not a number")
    high = bool(np.all(pg[inside] > vout[inside] / 2))
    low_mean, high_mean = float(means.min()), float(means.max())
    awake = int(high and LOW <= low_mean and high_mean <= HIGH)
    summary = (f"VOUT peak {vout.max():.3f} V, cycle means {low_mean:.4f} to {high_mean:.4f} V over the last "
               f"{span * 1e6:g} us, PG {'high throughout' if high else 'low in the span'}")
    return awake, summary


def excursion(waves):
    """Largest distance by which a node of the limiter goes above VOUT or below VSS, and that node."""
    vout = waves["v(vout)"]
    worst, where = None, None
    for name, values in waves.items():
        if not name.startswith(f"v({LIMITER}."):
            continue
        if len(values) != len(vout) or not np.all(np.isfinite(values)):
            raise harvest.BenchError(f"{name} is garbled")
        past = float(max((values - vout).max(), (-values).max()))
        if worst is None or past > worst:
            worst, where = past, name[2:-1]
    if where is None:
        raise harvest.BenchError(f"no node under {LIMITER} was saved")
    return worst, where


def end_state(waves):
    """Node voltages at the end of a run, for the next run's initial conditions."""
    state = {name[2:-1]: float(values[-1]) for name, values in waves.items() if name.startswith("v(")}
    if "vout" not in state or not all(np.isfinite(list(state.values()))):
        raise harvest.BenchError("the run ends with no VOUT or with a value that is not a number")
    return state


def record(waves):
    """Print the figures of a wake from empty, from the cycle means of VOUT and the edges of OK and PG."""
    time, vout = waves["time"], waves["v(vout)"]
    ends, means = harvest.cycle_means(time, vout, harvest.PERIOD)
    ok = harvest.rising_edges(time, waves["v(xdut.ok)"], vout)
    pg = harvest.rising_edges(time, waves["v(pg)"], vout)
    outside = [end for end, mean in zip(ends, means) if not LOW <= mean <= HIGH]
    print(f"record: OK rises at {', '.join(f'{edge * 1e6:.2f}' for edge in ok) or 'never'} us, "
          f"PG at {', '.join(f'{edge * 1e6:.2f}' for edge in pg) or 'never'} us", file=sys.stderr)
    print(f"peak_v = {means.max():.5f}")
    print(f"above_band_us = {harvest.time_above(ends, means, HIGH) * 1e6:.3f}")
    print(f"ok_edges = {len(ok)}")
    print(f"pg_edges = {len(pg)}")
    if pg:
        print(f"pg_rise_us = {pg[0] * 1e6:.3f}")
    else:
        print("PG never rose, so pg_rise_us is not printed", file=sys.stderr)
    if outside and outside[-1] < ends[-1]:
        print(f"settle_us = {outside[-1] * 1e6:.3f}")
    else:
        print("VOUT ends outside its band, so settle_us is not printed", file=sys.stderr)
    print(f"vout_end_v = {means[-1]:.5f}")
    return 0


def cases_of(text):
    cases = [case for case in text.split(",") if case]
    unknown = [case for case in cases if case not in CASES]
    if unknown or not cases:
        raise argparse.ArgumentTypeError(f"unknown cases {unknown or text!r}, the cases are {','.join(CASES)}")
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, help="run only the wake from empty, this many seconds, and print its final VOUT")
    parser.add_argument("--record", type=float, help="run only the wake from empty, this many seconds, and print its settling")
    parser.add_argument("--start", type=float, help="with --record, start from a store precharged to this voltage, not empty")
    parser.add_argument("--pool", type=int, default=1, help="simulations at a time")
    parser.add_argument("--cases", type=cases_of, default=WAKE_CASES,
                        help=f"comma-separated cases to run, of {','.join(CASES)} (default: {','.join(WAKE_CASES)})")
    parser.add_argument("--sag", action="store_true",
                        help="run only the sag to the testbench's sag_volts and the return, or at 1.2 V the return onto rest")
    options = parser.parse_args()
    iload = harvest.parameter("iload")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    header += "\n.param rload=1e12"
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    saves = harvest.save_lines(devices, ["vout", "pg"])
    every = harvest.save_lines(devices, ["vout", "pg", "pg_b"])
    fixes = harvest.diode_fixes(devices)
    resting = harvest.stage_levels(REST_VOLTS, resolved=True)

    def judge(label, name, deck, from_rest=False):
        waves = harvest.run_spice(deck[0], folder, name, deck[1], fixes)[0]
        if from_rest:
            harvest.check_start(waves, REST_VOLTS)
        awake, summary = settled(waves)
        worst, device = harvest.vpair_max(devices, waves, waves["time"][0], waves["time"][-1])
        past, node = excursion(waves)
        print(f"{label}: {summary}, largest terminal pair {worst:.3f} V on {device}, "
              f"limiter node {past:+.3f} V past a rail on {node}", file=sys.stderr, flush=True)
        return awake, worst, past

    # Wake from an empty store
    def empty():
        return judge("empty store", "empty", harvest.macro_deck("wake from empty", header, {}, saves, WAKE_SECONDS, uic=True,
                                                                points_per_cycle=POINTS_PER_CYCLE))

    # Settle from empty for a check of the rf balance
    if options.settle:
        deck = harvest.macro_deck("settle from empty", header, {}, saves, options.settle, uic=True,
                                  points_per_cycle=POINTS_PER_CYCLE)
        waves = harvest.run_spice(deck[0], folder, "settle", deck[1], fixes)[0]
        print(f"vout_settled_v = {final_level(waves):.5f}")
        return 0

    # Record a slow wake from empty: overshoot, settling into the band, and the flags' rising edges
    if options.record:
        saved = [".save v(vout) v(pg) v(xdut.ok)"]
        if options.start is None:
            deck = harvest.macro_deck("record from empty", header, {}, saved, options.record, uic=True,
                                      points_per_cycle=POINTS_PER_CYCLE)
        else:
            deck = harvest.macro_deck(f"record from {options.start} V", header, harvest.stage_levels(options.start, resolved=False),
                                      saved, options.record, points_per_cycle=POINTS_PER_CYCLE)
            deck = (deck[0] + f"\n.nodeset v(xdut.ok)={options.start:.6f}", deck[1])
        waves = harvest.run_spice(deck[0], folder, "record", deck[1], fixes, minutes=170)[0]
        return record(waves)

    # Return onto a resting store
    def rest():
        deck = harvest.macro_deck("return onto rest", header, resting, saves, RETURN_DELAY + RETURN_SECONDS,
                                  rf_delay=RETURN_DELAY, points_per_cycle=POINTS_PER_CYCLE)
        return judge("return at 1.2 V", "return", deck, from_rest=True)

    # Sag under the load with RF off, then return
    def sag(level):
        seconds = harvest.STORE * (REST_VOLTS - level) / iload
        deck = harvest.macro_deck(f"sag to {level} V", header, resting, every, seconds, rf_on=0, points_per_cycle=0.2)

        # Integrate the sag by Gear with a 1 Tohm shunt on every node, because with RF off the stages
        # let go near 0.13 V (tt, extracted stage) and the step control collapses on the match's coil
        # node there. The shunt carries 1 pA per volt against the 20 uA load.
        deck = (deck[0] + "\n.option method=gear rshunt=1e12", deck[1])
        waves = harvest.run_spice(deck[0], folder, f"sag{level}", deck[1], fixes)[0]
        harvest.check_start(waves, REST_VOLTS)
        past, node = excursion(waves)
        print(f"sag to {level} V: limiter node {past:+.3f} V past a rail on {node}", file=sys.stderr, flush=True)
        state = end_state(waves)
        deck = harvest.macro_deck(f"return after sag to {level} V", header, state, saves, RETURN_DELAY + RETURN_SECONDS,
                                  rf_delay=RETURN_DELAY, points_per_cycle=POINTS_PER_CYCLE)
        awake, worst, returned = judge(f"return after a sag to {state['vout']:.3f} V", f"return{level}", deck)
        return awake, worst, max(past, returned)

    runs = {"empty": empty, "rest": rest, **{f"sag{level}": functools.partial(sag, level) for level in SAG_VOLTS}}
    if options.sag:
        level = harvest.parameter("sag_volts")
        chosen = [rest if level == REST_VOLTS else functools.partial(sag, level)]
    else:
        chosen = [runs[case] for case in options.cases]
    with concurrent.futures.ThreadPoolExecutor(max(1, options.pool)) as pool:
        cases = [pool.submit(run) for run in chosen]
        results = [case.result() for case in cases]

    print(f"awake = {min(awake for awake, _, _ in results)}")
    print(f"vpair_max_v = {max(worst for _, worst, _ in results):.5f}")
    print(f"limiter_excursion_v = {max(past for _, _, past in results):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
