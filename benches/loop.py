"""Loop bench: limiter loop gain on the rectifier's own output, and load steps on the macro with RF"""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

import harvest

# Loop points, named by their shunt current: input power and load
POINTS = [("1 uA", -14.0, 3e-6), ("60 uA", -6.0, 20e-6), ("full load", 0.0, 20e-6)]
STEPPED = ["60 uA", "full load"]

# Held stores below the knee, where the shunt is off and the load curve is the limiter's DC state
HOLDS = (1.15, 1.22)
SETTLE_SHARE = 0.01
# 200 cycles, though in the clean-clone run at commit 37d97f6, 35 of the 36 trials at the loop points had
# not settled in them and ran 600 cycles more. With 300-cycle trials the 1 uA point at ss_cold read
# 10.64 uA behind 254.5 kohm (11.97 uA behind 197.4 kohm before), and the loop deck's operating point
# then settled at VOUT 1.001 V with PG low and the shunt off, so no margin was printed.
TRIAL_CYCLES, TRIAL_POINTS = 200, 30
DIVIDER = 20 / 41

# Load step of 5 uA with 1 ns edges, after a settling span, each level held for STEP_SPAN
STEP_AMPS, EDGE = 5e-6, 1e-9
# The store starts from a held trial at the macro's balance, so half a microsecond settles it; the
# step is refused where VOUT still drifts in the 0.2 us before it
SETTLE_SPAN, STEP_SPAN = 0.5e-6, 0.6e-6
STEP_POINTS = 20
DRIFT_VOLTS = 0.5e-3
BALANCE_SPAN = 2e-3
LOBE_SHARE = 0.1


def loop_deck(header, source_amps, rectifier_ohms, iload, load="{iload}"):
    """The limiter, bias and monitor on the rectifier's Norton equivalent, the loop broken at the shunt gate
    for small signals and closed at DC, with the load's value or wave."""
    return "\n".join([
        "* limiter loop gain by double injection",
        header,
        f".param iload={iload:.6g}",
        "VREF VREF_SRC 0 {vref}",
        "RREF VREF_SRC REF 10k",
        f"ISRC 0 VOUT {source_amps:.9g}",
        f"RRECT VOUT 0 {rectifier_ohms:.9g}",
        "CSTORE VOUT 0 100p",
        f"ILOAD VOUT 0 {load}",
        "XBIAS VOUT IBL IBP OK 0 bias",
        "XPGDIV VOUT TAPR TAPF 0 pg_div",
        "XPGMON VOUT TAPR TAPF REF IBP PG 0 pg_monitor",
        "XPGLOAD PG 0 0 VOUT VOUT PG_B sky130_fd_sc_hd__inv_1",
        "XDIV VOUT TAP 0 lim_div",
        "XOTA VOUT TAP REF G IBL 0 lim_ota",
        "XCLAMP VOUT G OK 0 lim_clamp",
        "VSH VOUT D 0",
        "XSHUNT D GS 0 shunt",
        "CWIRE_TAP TAP 0 5f",
        "CWIRE_G G 0 10f",
        "VI G GS dc 0 ac 1",
        "II 0 GS dc 0 ac 0",
        ".nodeset v(vout)=1.23 v(tap)=0.6 v(ok)=1.23 v(pg)=1.23",
    ])


LOOP_ANALYSIS = """op
print i(vsh) v(vout) v(ok) v(tap) v(pg)
ac dec 20 10 100meg
let tv = -v(g)/v(gs)
set injected = $curplot
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 10 100meg
let ti = -i(vi)/(1 + i(vi))
let tv = {$injected}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = cph(tloop)*180/pi
let gain_low = tmag[0]
meas ac crossover when tmag=1 fall=1
meas ac phase find tph at=crossover
print gain_low"""


def printed(log, name):
    """The last value that ngspice printed or measured under a name, or an error."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise harvest.BenchError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise harvest.BenchError(f"ngspice printed {name} = {found[-1]!r}") from None


def norton(trials, resolution=0.0):
    """Short-circuit current and output resistance of the rectifier from two held trials (volts, supplied),
    each settled within resolution amperes.

    Where the fall in current from the lower store to the upper one is within twice the resolution,
    the trials cannot tell the conductance, and the rectifier is taken as the line through their mean
    with the largest conductance that they cannot see, twice the resolution over their spacing. At
    0 dBm and ss_cold the rectifier's current changes by about 40 nA from 1.15 to 1.22 V, under the
    trials' settling of about 0.4 uA."""
    if len(trials) != 2 or trials[0][0] == trials[1][0] or resolution < 0:
        raise harvest.BenchError("the rectifier's output needs two trials at different voltages and a resolution of zero or more")
    (v1, i1), (v2, i2) = sorted(trials)
    conductance = -(i2 - i1) / (v2 - v1)
    if resolution > 0 and i1 - i2 <= 2 * resolution:
        conductance = 2 * resolution / (v2 - v1)
        return (i1 + i2) / 2 + conductance * (v1 + v2) / 2, 1 / conductance
    if not conductance > 0:
        raise harvest.BenchError(f"the rectifier gives more current at {v2:.3f} V than at {v1:.3f} V")
    return i1 + conductance * v1, 1 / conductance


def ringing(deviation, share=LOBE_SHARE):
    """Largest excursion, overshoot in percent of it, and the number of rings after it, of a deviation
    from the level that a step leaves and returns to.

    From the largest excursion on, the deviation is split into lobes of one sign, and a lobe counts
    once its peak passes share of that excursion, so noise about the level is no ring. The overshoot
    is the largest swing to the other side of the level after the excursion, against the excursion."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or len(deviation) < 3 or not np.all(np.isfinite(deviation)):
        raise harvest.BenchError("a settling deviation needs three or more finite samples")
    peak_index = int(np.argmax(np.abs(deviation)))
    first = float(deviation[peak_index])
    if first == 0:
        raise harvest.BenchError("the deviation never leaves its level")
    after = deviation[peak_index:]
    rings, sign = 0, np.sign(first)
    for value in after:
        if abs(value) >= share * abs(first) and np.sign(value) != sign:
            rings, sign = rings + 1, np.sign(value)
    overshoot = max(0.0, float((-np.sign(first) * after).max()))
    return first, 100 * overshoot / abs(first), rings


def step_wave(iload, start):
    """The load's PWL wave: a step up by STEP_AMPS at start and back one span later, 1 ns edges."""
    back = start + STEP_SPAN
    points = [(0, iload), (start, iload), (start + EDGE, iload + STEP_AMPS), (back, iload + STEP_AMPS),
              (back + EDGE, iload)]
    return "PWL(" + " ".join(f"{time:.9g} {amps:.9g}" for time, amps in points) + ")"


def step_figures(time, vout, start):
    """(largest excursion, overshoot, rings) of the step up and of the step down from VOUT's cycle means,
    both against the level before the step, or an error where the store had not settled before it."""
    ends, means = harvest.cycle_means(time, vout, harvest.PERIOD)
    before = means[(ends > start - 0.2e-6) & (ends <= start - 0.1e-6)]
    last = means[(ends > start - 0.1e-6) & (ends <= start)]
    if not len(before) or not len(last):
        raise harvest.BenchError("the run holds no span before the step")
    if abs(last.mean() - before.mean()) > DRIFT_VOLTS:
        raise harvest.BenchError(f"VOUT still drifts by {(last.mean() - before.mean()) * 1e3:.2f} mV before the step")
    level = last.mean()
    found = []
    for edge in (start, start + STEP_SPAN):
        inside = (ends > edge) & (ends <= edge + STEP_SPAN)
        found.append(ringing(means[inside] - level))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pool", type=int, default=1, help="simulations at a time")
    parser.add_argument("--step", action="store_true",
                        help="run only the load step at the testbench's prf_dbm, on the macro and on the Norton equivalent")
    options = parser.parse_args()
    reference = harvest.parameter("vref")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    saves = harvest.save_lines(devices, ["vout", "pg"])
    fixes = harvest.diode_fixes(devices)

    def point(index, stepped=False):
        label, prf_dbm, iload = POINTS[index]
        tag = f"p{index + 1}_"
        point_header = f"{header}\n.param prf_dbm={prf_dbm:g} iload={iload:.6g} rload=1e12"
        store = harvest.HeldStore(point_header, fixes, saves, folder, reference, prefix=tag, cycles=TRIAL_CYCLES,
                                  points_per_cycle=TRIAL_POINTS)

        # Rectifier's output from two held stores below the knee
        allowed = SETTLE_SHARE * (iload + 1e-6)
        for volts in HOLDS:
            if store.measure(volts, allowed) is None:
                raise harvest.BenchError(f"point {label}: the trial at {volts} V has not settled")
        resolution = max(harvest.settling(allowed, trial["surplus"]) for trial in store.trials)
        source, ohms = norton([(trial["volts"], trial["supplied"]) for trial in store.trials], resolution)

        # Loop gain on that output
        _, log = harvest.run_spice(loop_deck(header, source, ohms, iload), folder, f"{tag}loop", LOOP_ANALYSIS, write=False)
        shunt, vout, ok, tap, pg = (printed(log, name) for name in ("i(vsh)", "v(vout)", "v(ok)", "v(tap)", "v(pg)"))
        crossover, margin = printed(log, "crossover"), 180 + printed(log, "phase")
        summary = (f"point {label} ({prf_dbm:g} dBm, {iload * 1e6:g} uA load): rectifier {source * 1e6:.3f} uA "
                   f"behind {ohms / 1e3:.2f} kohm, shunt {shunt * 1e6:.4g} uA at VOUT {vout:.5f} V, "
                   f"loop gain {printed(log, 'gain_low'):.1f} at 10 Hz, crossover {crossover:.4g} Hz, margin {margin:.2f} deg")
        print(summary, file=sys.stderr, flush=True)
        if ok < 0.9 * vout or pg < 0.9 * vout or abs(tap - vout * DIVIDER) > 5e-3:
            raise harvest.BenchError(f"point {label}: bias flag ({ok:.3f} V) or PG ({pg:.3f} V) low, or divider off ({tap:.4f} V)")
        if not stepped:
            return margin, []

        # Hold the store at the macro's own balance, so that every node starts settled, then step the load
        # The limiter draws about 1 mA more per microvolt at its balance, so the Norton equivalent's
        # balance, printed to a microvolt, left the held store 43 uA off (ff_hot, 0 dBm) and the free
        # store then drifted through the step. The balance is found on the macro's operating points
        # against the rectifier's line through the two trials.
        readings = [(trial["volts"], trial["supplied"]) for trial in store.trials]
        balance = store.meet(readings, vout - BALANCE_SPAN, vout + BALANCE_SPAN)
        if balance is None:
            raise harvest.BenchError(f"point {label}: the macro's balance lies more than {BALANCE_SPAN * 1e3:g} mV from {vout:.5f} V")
        held = store.measure(balance, allowed)
        if held is None:
            raise harvest.BenchError(f"point {label}: the trial at the balance, {balance:.9f} V, has not settled")
        print(f"point {label}: the store held at the macro's balance, {balance:.9f} V, takes {held['surplus'] * 1e6:+.3f} uA",
              file=sys.stderr, flush=True)
        vout = balance
        levels = dict(held["means"], vout=vout)
        stop = SETTLE_SPAN + 2 * STEP_SPAN
        netlist, analysis = harvest.macro_deck(f"load step at {label}", point_header, levels, [".save v(vout) v(pg)"], stop,
                                               points_per_cycle=STEP_POINTS, load=step_wave(iload, SETTLE_SPAN))
        netlist += f"\n.nodeset v(xdut.ok)={vout:.6f}"
        waves = harvest.run_spice(netlist, folder, f"{tag}step", analysis, fixes)[0]
        try:
            steps = step_figures(waves["time"], waves["v(vout)"], SETTLE_SPAN)
        except harvest.BenchError as error:
            print(f"point {label}: {error}", file=sys.stderr, flush=True)
            return margin, []

        # The same step on the Norton equivalent whose loop gain gave the margin
        deck = loop_deck(header, source, ohms, iload, load=step_wave(iload, SETTLE_SPAN))
        analysis = f"tran 1n {stop:.9g} 0 1n"
        norton_waves = harvest.run_spice(deck + "\n.save v(vout)", folder, f"{tag}norton_step", analysis)[0]
        modelled = step_figures(norton_waves["time"], norton_waves["v(vout)"], SETTLE_SPAN)
        for name, (first, overshoot, rings), (_, model_overshoot, model_rings) in zip(("up", "down"), steps, modelled):
            print(f"point {label}: load step {name}, first excursion {first * 1e3:+.3f} mV, overshoot {overshoot:.1f} %, "
                  f"{rings} rings (on the Norton equivalent {model_overshoot:.1f} %, {model_rings} rings)", file=sys.stderr, flush=True)
        return margin, [(overshoot, rings, model[1]) for (_, overshoot, rings), model in zip(steps, modelled)]

    # Load step at one point
    if options.step:
        prf_dbm = harvest.parameter("prf_dbm")
        chosen = [index for index, (label, power, _) in enumerate(POINTS) if label in STEPPED and power == prf_dbm]
        if len(chosen) != 1:
            raise harvest.BenchError(f"no load step is run at {prf_dbm:g} dBm")
        steps = point(chosen[0], stepped=True)[1]
        if len(steps) != 2:
            print("the load step gave no figures, so none are printed", file=sys.stderr)
            return 0
        print(f"step_overshoot_pct = {max(overshoot for overshoot, _, _ in steps):.2f}")
        print(f"step_rings = {max(rings for _, rings, _ in steps)}")
        print(f"step_gap_pp = {max(abs(overshoot - modelled) for overshoot, _, modelled in steps):.2f}")
        return 0

    # Margins at every point
    with concurrent.futures.ThreadPoolExecutor(max(1, options.pool)) as pool:
        margins = [margin for margin, _ in pool.map(point, range(len(POINTS)))]
    print(f"pm_deg = {min(margins):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
