"""Wake bench: the macro at 0 dBm from an empty store, onto a resting store, and after sags"""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import harvest

REST_VOLTS = 1.2
SAG_VOLTS = [0.1, 0.5, 0.9]
WAKE_SECONDS, RETURN_SECONDS, RETURN_DELAY = 10e-6, 2.5e-6, 50e-9
LOW, HIGH = 1.14, 1.26
AVERAGED = 100
POINTS_PER_CYCLE = 30
RECORD_POINTS = 20
PARALLEL = 3


def final_level(waves):
    """VOUT averaged over the last cycles of a run."""
    time = waves["time"]
    return harvest.average(time, waves["v(vout)"], time[-1] - AVERAGED * harvest.PERIOD, time[-1])


def settled(waves):
    """1 when PG is high and VOUT, averaged over the last cycles, lies in the regulation band."""
    level = final_level(waves)
    high = harvest.pg_high(waves)
    return int(high and LOW <= level <= HIGH), f"VOUT peak {waves['v(vout)'].max():.3f} V, final {level:.4f} V, PG {'high' if high else 'low'}"


def end_state(waves):
    """Node voltages at the end of a run, for the next run's initial conditions."""
    return {name[2:-1]: float(values[-1]) for name, values in waves.items() if name.startswith("v(")}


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, help="run only the wake from empty, this many seconds, and print its final VOUT")
    parser.add_argument("--record", type=float, help="run only the wake from empty, this many seconds, and print its settling")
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
        print(f"{label}: {summary}, largest terminal pair {worst:.3f} V on {device}", file=sys.stderr, flush=True)
        return awake, worst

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
    # It takes 20 points a cycle, as the rf testbench's free run does, because a 100 us record at
    # 30 points took over 30 minutes at tt.
    if options.record:
        deck = harvest.macro_deck("record from empty", header, {}, [".save v(vout) v(pg) v(xdut.ok)"], options.record,
                                  uic=True, points_per_cycle=RECORD_POINTS)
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
        state = end_state(waves)
        deck = harvest.macro_deck(f"return after sag to {level} V", header, state, saves, RETURN_DELAY + RETURN_SECONDS,
                                  rf_delay=RETURN_DELAY, points_per_cycle=POINTS_PER_CYCLE)
        return judge(f"return after a sag to {state['vout']:.3f} V", f"return{level}", deck)

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        cases = [pool.submit(empty), pool.submit(rest), *(pool.submit(sag, level) for level in SAG_VOLTS)]
        results = [case.result() for case in cases]

    print(f"awake = {min(awake for awake, _ in results)}")
    print(f"vpair_max_v = {max(worst for _, worst in results):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
