"""Dropout bench: power-good as the store discharges with RF off"""

import os
import sys
from pathlib import Path

import numpy as np

import harvest

REST_VOLTS, END_VOLTS = 1.23, 0.6
LOAD_AMPS = 20e-6
POINTS_PER_CYCLE = 0.2


def single_fall(vout, pg):
    """VOUT where PG, read against half of VOUT, falls, or None unless that is its only edge.

    PG must start high, cross half of VOUT once going down and never come back."""
    vout, pg = np.asarray(vout, dtype=float), np.asarray(pg, dtype=float)
    if vout.ndim != 1 or vout.shape != pg.shape or len(vout) < 2:
        raise harvest.BenchError(f"VOUT and PG need equal runs of two or more samples, not {vout.shape} and {pg.shape}")
    if not (np.isfinite(vout).all() and np.isfinite(pg).all()):
        raise harvest.BenchError("VOUT or PG holds a sample that is not a number")
    over = pg - vout / 2
    high = over > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    if not high[0] or len(edges) != 1:
        return None
    index = edges[0]
    share = over[index] / (over[index] - over[index + 1])
    return float(vout[index] + share * (vout[index + 1] - vout[index]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, subcircuits = harvest.bench_header()
    header += f"\n.param prf_dbm=0 rload=1e12 iload={LOAD_AMPS:g}"
    devices = harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")
    fixes = harvest.diode_fixes(devices)
    watched = ["vout", "pg", "xdut.ok", "xdut.ibp", "xdut.xpgmon.good", "xdut.xpgmon.o2", "xdut.xpgmon.bd"]
    saves = harvest.save_lines([], watched)

    # Start from a resting store, stages resolved and the bias steered to its running state
    initial = harvest.stage_levels(REST_VOLTS, resolved=True)
    seconds = harvest.STORE * (REST_VOLTS - END_VOLTS) / LOAD_AMPS
    netlist, analysis = harvest.macro_deck("dropout", header, initial, saves, seconds, rf_on=0,
                                           points_per_cycle=POINTS_PER_CYCLE)
    netlist += f"\n.nodeset v(xdut.ok)={REST_VOLTS:.6f}"
    waves = harvest.run_spice(netlist, folder, "dropout", analysis, fixes)[0]
    harvest.check_start(waves, REST_VOLTS)
    vout, pg = waves["v(vout)"], waves["v(pg)"]
    if not pg[0] > vout[0] / 2 or not waves["v(xdut.ok)"][0] > vout[0] / 2:
        raise harvest.BenchError(f"the macro did not start running: PG {pg[0]:.3f} V, OK {waves['v(xdut.ok)'][0]:.3f} V "
                                 f"on a {vout[0]:.3f} V store")
    if vout[-1] > END_VOLTS + 0.05:
        raise harvest.BenchError(f"the store ends at {vout[-1]:.3f} V, short of {END_VOLTS} V")

    # Report the fall, or say why there is none
    fall = single_fall(vout, pg)
    over = pg - vout / 2
    edges = int(np.count_nonzero(np.diff(over > 0)))
    print(f"discharge from {vout[0]:.3f} to {vout[-1]:.3f} V: PG crosses half of VOUT {edges} times, "
          f"ends at {pg[-1]:.3f} V", file=sys.stderr, flush=True)
    if fall is None:
        print("PG does not fall exactly once, so no figure is printed", file=sys.stderr)
        return 0
    print(f"vout_pg_fall_v = {fall:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except harvest.BenchError as error:
        print(f"dropout bench failed: {error}", file=sys.stderr)
        sys.exit(1)
