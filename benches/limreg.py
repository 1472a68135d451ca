"""Limiter regulation bench: the macro at 0 dBm and 20 uA settling from above the band"""

import os
import sys
from pathlib import Path

import numpy as np

import harvest

# Full 0 dBm shunt current with the 20 uA load, from a store caught above the band, so the boost is on
PRF_DBM, ILOAD = 0.0, 20e-6
START_VOLTS = 1.27
RUN_CYCLES, AVERAGED = 550, 100
POINTS_PER_CYCLE = 20
DRIFT_VOLTS = 1e-3

# The boost's follower: the device from the boost switch's node SW onto the OTA's output, the shunt gate
BOOST_NODES = ("xdut.xlim.xota.sw", "xdut.xlim.g")


def boost_device(devices):
    """Path and model of the one device that joins the boost's nodes."""
    found = [(path, model) for path, terminals, model in devices if all(node in terminals for node in BOOST_NODES)]
    if len(found) != 1:
        raise harvest.BenchError(f"{len(found)} devices join {' and '.join(BOOST_NODES)}, not one")
    return found[0]


def probe(path, model):
    """ngspice's name of a kit transistor's drain current."""
    return f"@m.{path}.m{model}[id]"


def settled_figures(time, vout, pg, ok, boost, period=harvest.PERIOD):
    """Mean VOUT and boost current over the last cycles, or None with the reason where the store still
    drifts, PG or the bias flag is low at the end."""
    stop = time[-1]
    last = harvest.average(time, vout, stop - AVERAGED * period, stop)
    before = harvest.average(time, vout, stop - 2 * AVERAGED * period, stop - AVERAGED * period)
    if not np.all(np.isfinite(boost)):
        raise harvest.BenchError("the boost current holds a value that is not a number")
    if abs(last - before) > DRIFT_VOLTS:
        return None, f"VOUT still moves from {before:.5f} to {last:.5f} V"
    if pg[-1] < vout[-1] / 2 or ok[-1] < 0.9 * vout[-1]:
        return None, f"PG ({pg[-1]:.3f} V) or the bias flag ({ok[-1]:.3f} V) is low at the end"
    return (last, harvest.average(time, boost, stop - AVERAGED * period, stop)), f"VOUT moves {(last - before) * 1e3:+.3f} mV"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    header += f"\n.param prf_dbm={PRF_DBM:g} iload={ILOAD:.6g} rload=1e12"
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    fixes = harvest.diode_fixes(devices)
    current = probe(*boost_device(devices))

    # Catch a store above the band, then settle at full load
    levels = harvest.stage_levels(START_VOLTS, resolved=False)
    saves = [".save v(vout) v(pg) v(xdut.ok) v(xdut.xlim.tap)", f".save {current}"]
    netlist, analysis = harvest.macro_deck("full load from above the band", header, levels, saves,
                                           RUN_CYCLES * harvest.PERIOD, points_per_cycle=POINTS_PER_CYCLE)
    netlist += f"\n.nodeset v(xdut.ok)={START_VOLTS:.6f}"
    waves = harvest.run_spice(netlist, folder, "limreg", analysis, fixes)[0]
    harvest.check_start(waves, START_VOLTS)
    found, summary = settled_figures(waves["time"], waves["v(vout)"], waves["v(pg)"], waves["v(xdut.ok)"],
                                     waves[current.lower()])
    print(f"full load from {START_VOLTS} V: peak {waves['v(vout)'].max():.4f} V, {summary}", file=sys.stderr)
    if found is None:
        print("no figure", file=sys.stderr)
        return 0
    level, boost = found
    print(f"vout_v = {level:.5f}")
    print(f"boost_on_ua = {boost * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"limreg bench failed: {error}", file=sys.stderr)
        sys.exit(1)
