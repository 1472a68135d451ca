"""Limiter regulation bench: the macro's balance at 0 dBm and 20 uA, and the boost left on there"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import harvest

# Full 0 dBm shunt current with the 20 uA load
PRF_DBM, ILOAD = 0.0, 20e-6

# The rectifier's current from a held store just below the knee, where it varies by under a microamp
# over the few millivolts to the balance. The limiter's own current is read on a grid about it, from
# 1.200 V because one sample at ss_cold balances at 1.2244 V.
HELD_VOLTS = 1.225
GRID = np.arange(1.200, 1.2651, 0.0025)
TRIAL_CYCLES, TRIAL_POINTS = 200, 30
SETTLE_AMPS = 10e-6

# The boost's follower: the device from the boost switch's node SW onto the OTA's output, the shunt gate
BOOST_NODES = ("xdut.xlim.xota.sw", "xdut.xlim.g")

# The comparator's output and its inverse, high and low while the boost is on
BOOST_ON = ("xdut.xlim.xota.z", "xdut.xlim.xota.zb")


def boost_device(devices):
    """Path and model of the one device that joins the boost's nodes."""
    found = [(path, model) for path, terminals, model in devices if all(node in terminals for node in BOOST_NODES)]
    if len(found) != 1:
        raise harvest.BenchError(f"{len(found)} devices join {' and '.join(BOOST_NODES)}, not one")
    return found[0]


def probe(path, model):
    """ngspice's name of a kit transistor's drain current."""
    return f"@m.{path}.m{model}[id]"


def balance(volts, drawn, supplied):
    """Store voltage at which the current drawn by the load and the limiter meets the rectifier's, by
    interpolating the logarithm of the drawn current between grid points, or None outside the grid.

    Below the knee the drawn current is the load's and the bias's, and operating points there may
    differ by a few tenths of a microamp from one store to the next, so the current must rise only
    from the last point under the rectifier's current on, and no earlier point may reach it."""
    volts, drawn = np.asarray(volts, dtype=float), np.asarray(drawn, dtype=float)
    if volts.shape != drawn.shape or len(volts) < 2 or np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(drawn)):
        raise harvest.BenchError("the limiter's current needs a rising grid of two or more finite points")
    if np.any(drawn <= 0):
        raise harvest.BenchError("the limiter's current must be positive")
    below = np.flatnonzero(drawn < supplied)
    last = int(below[-1]) if len(below) else -1
    if np.any(drawn[:max(last, 0)] >= supplied):
        raise harvest.BenchError("the limiter's current meets the rectifier's more than once on the grid")
    if np.any(np.diff(drawn[max(last, 0):]) < 0):
        raise harvest.BenchError("the limiter's current must rise with the store above the balance")
    if last == len(drawn) - 1 or (last < 0 and drawn[0] > supplied):
        return None
    upper = last + 1
    if upper == 0:
        return float(volts[0])
    low, high = np.log(drawn[upper - 1]), np.log(drawn[upper])
    share = (np.log(supplied) - low) / (high - low) if high > low else 0.0
    return float(volts[upper - 1] + share * (volts[upper] - volts[upper - 1]))


def operating_points(header, fixes, folder, name, volts, vectors):
    """{vector: [value at each voltage]} of the macro with RF off and the store held at each voltage.

    The boost comparator is steered towards its on state, as a catch from above leaves it, so that
    a sample whose off point lies under the balance shows its boost on."""
    netlist, _ = harvest.macro_deck("limiter at held stores", header, {}, [], 1e-9, rf_on=0, hold=volts[0])
    netlist += f"\n.nodeset v(xdut.ok)={max(volts):.6f} v({BOOST_ON[0]})={max(volts):.6f} v({BOOST_ON[1]})=0"
    steps = " ".join(f"{volt:.9g}" for volt in volts)
    analysis = f"foreach level {steps}\nalter vhold dc = $level\nop\nprint {' '.join(vectors)}\nend"
    _, log = harvest.run_spice(netlist, folder, name, analysis, fixes, write=False)
    found = {}
    for vector in vectors:
        values = re.findall(rf"^{re.escape(vector)} = (\S+)", log, re.M | re.I)
        if len(values) != len(volts):
            raise harvest.BenchError(f"{name} printed {len(values)} values of {vector} for {len(volts)} stores")
        found[vector] = [float(value) for value in values]
    return found


def main():
    reference = harvest.parameter("vref")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    header += f"\n.param prf_dbm={PRF_DBM:g} iload={ILOAD:.6g} rload=1e12"
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    chain = [device for device in devices if device[0].startswith("xdut.xrect.")]
    fixes = harvest.diode_fixes(devices)
    current = probe(*boost_device(devices))

    # Rectifier's current into a held store
    store = harvest.HeldStore(header, fixes, harvest.save_lines(chain, ["vout", "pg"]), folder, reference,
                              cycles=TRIAL_CYCLES, points_per_cycle=TRIAL_POINTS)
    trial = store.measure(HELD_VOLTS, SETTLE_AMPS)
    if trial is None:
        print(f"the held store at {HELD_VOLTS} V has not settled, so no figure is printed", file=sys.stderr)
        return 0

    # Balance against the limiter's current on the grid, then on a grid ten times finer about it
    grid = GRID
    for round_name in ("grid", "fine"):
        drawn = [-amps for amps in operating_points(header, fixes, folder, round_name, list(grid), ["i(vhold)"])["i(vhold)"]]
        level = balance(grid, drawn, trial["supplied"])
        if level is None:
            print(f"the rectifier's {trial['supplied'] * 1e6:.2f} uA meets the limiter outside {grid[0]:.5f} to "
                  f"{grid[-1]:.5f} V, so no figure is printed", file=sys.stderr)
            return 0
        step = (grid[1] - grid[0]) / 10
        grid = level + step * np.arange(-5, 6)

    # Boost current and flags at the balance
    found = operating_points(header, fixes, folder, "balance", [level], ["i(vhold)", current, "v(pg)", "v(xdut.ok)"])
    boost, pg, ok = found[current][0], found["v(pg)"][0], found["v(xdut.ok)"][0]
    print(f"rectifier {trial['supplied'] * 1e6:.2f} uA at {HELD_VOLTS} V meets the limiter at {level:.5f} V, where it "
          f"draws {-found['i(vhold)'][0] * 1e6:.2f} uA, the boost passes {boost * 1e9:.3f} nA, PG {pg:.3f} V, "
          f"OK {ok:.3f} V", file=sys.stderr)
    if pg < level / 2 or ok < 0.9 * level:
        print("PG or the bias flag is low at the balance, so no figure is printed", file=sys.stderr)
        return 0
    print(f"vout_v = {level:.5f}")
    print(f"boost_on_ua = {boost * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"limreg bench failed: {error}", file=sys.stderr)
        sys.exit(1)
