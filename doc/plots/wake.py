# Wake waveform plot
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import harvest  # noqa: E402

LIMIT_VOLTS = 1.95
SCRIPT = "doc/plots/wake.py"
PIN_NAMES = [
    (re.compile(r"sky130_fd_pr__[np]fet_"), ["D", "G", "S", "B"]),
    (re.compile(r"sky130_fd_pr__res_"), ["R0", "R1", "SUB"]),
    (re.compile(r"sky130_fd_pr__cap_"), ["C0", "C1"]),
    (re.compile(r"sky130_fd_pr__model__parasitic__diode_"), ["A", "C"]),
]


class PlotError(Exception):
    pass


def run_folder(path):
    """The wake testbench's run folder, given either itself or the --out folder of one signoff sim."""
    if not path.is_dir():
        raise PlotError(f"no folder {path}")
    if (path / "header.spice").is_file():
        return path
    found = sorted(header.parent for header in path.glob("spec/wake/*/header.spice"))
    if not found:
        raise PlotError(f"{path} is no wake run folder and holds none under spec/wake")
    if len(found) > 1:
        raise PlotError(f"{path} holds {len(found)} wake runs, so name one: " + ", ".join(str(run) for run in found))
    return found[0]


def conditions(folder):
    """Corner and parameters from the title line of the run's header (* ss_cold iload=2e-05 prf_dbm=0.0)."""
    header = folder / "header.spice"
    words = header.read_text().splitlines()[0].split()
    if len(words) < 2 or words[0] != "*":
        raise PlotError(f"{header} does not begin with the corner's title line")
    values = dict(word.split("=", 1) for word in words[2:] if "=" in word)
    for name in ("prf_dbm", "iload"):
        if name not in values:
            raise PlotError(f"{header} gives no {name}")
    return words[1], float(values["prf_dbm"]), float(values["iload"])


def macro_devices(folder):
    """Kit devices of the macro, read from the netlists that the wake deck included."""
    deck = folder / "empty.sp"
    if not deck.is_file():
        raise PlotError(f"no deck {deck}, so the wake from empty was not run there")
    paths = [Path(path) for path in re.findall(r'^\.include\s+"([^"]+)"', deck.read_text(), re.M | re.I)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise PlotError(f"{deck} includes files that are gone: {', '.join(missing)}")
    subcircuits = harvest.read_subcircuits("\n".join(path.read_text() for path in paths))
    return harvest.kit_devices(subcircuits, "hilwatt", harvest.MACRO_PINS, "xdut")


def pin_names(model, count):
    for pattern, names in PIN_NAMES:
        if pattern.match(model) and len(names) == count:
            return names
    return [f"T{index + 1}" for index in range(count)]


def largest_pair(devices, waves):
    """Device, pins and waveform of the terminal pair with the largest voltage over the run.

    vpair_max gives the device and the largest spread of its terminals. The pair is taken at the
    instant of that spread, from the highest and the lowest terminal, and followed over the run."""
    time = waves["time"]
    volts, path = harvest.vpair_max(devices, waves, time[0], time[-1])
    _, terminals, model = next(device for device in devices if device[0] == path)
    levels = np.vstack([np.zeros_like(time) if node == "0" else waves[f"v({node})"] for node in terminals])
    spread = levels.max(axis=0) - levels.min(axis=0)
    index = int(spread.argmax())
    high, low = int(levels[:, index].argmax()), int(levels[:, index].argmin())
    pair = levels[high] - levels[low]
    if abs(pair[index] - volts) > 1e-6:
        raise PlotError(f"the pair of {path} reaches {pair[index]:.4f} V, not the {volts:.4f} V of vpair_max")
    names = pin_names(model, len(terminals))
    return {
        "device": path,
        "model": model,
        "high": (names[high], terminals[high]),
        "low": (names[low], terminals[low]),
        "volts": volts,
        "time": float(time[index]),
        "wave": pair,
    }


def command_line(corner, prf_dbm, iload):
    return (f"signoff sim signoff/hilwatt.toml wake --corner {corner} --at prf_dbm={prf_dbm:g} "
            f"--at iload={iload * 1e6:g}e-6 --samples 0")


def draw(png, corner, prf_dbm, iload, waves, pair, pg_rise):
    time_us = waves["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4), dpi=100)
    figure.suptitle(f"Wake from an empty store at {prf_dbm:g} dBm, {iload * 1e6:g} uA load, corner {corner}", fontsize=10)

    # Draw the output and power-good
    top.plot(time_us, waves["v(vout)"], color="tab:blue", linewidth=0.6, label="VOUT")
    top.plot(time_us, waves["v(pg)"], color="tab:orange", linewidth=0.8, label="PG")
    top.set_ylabel("V", fontsize=8)
    top.legend(loc="lower right", fontsize=7, frameon=False)

    # Draw the largest pair against its limit
    (high_pin, high_node), (low_pin, low_node) = pair["high"], pair["low"]
    label = f"largest pair in this wake, {pair['device']} {high_pin}-{low_pin} ({high_node} to {low_node})"
    bottom.plot(time_us, pair["wave"], color="tab:green", linewidth=0.6, label=label)
    bottom.axhline(LIMIT_VOLTS, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit {LIMIT_VOLTS} V")
    bottom.plot(pair["time"] * 1e6, pair["volts"], "o", color="black", markersize=3)
    bottom.annotate(f"{pair['volts']:.3f} V", (pair["time"] * 1e6, pair["volts"]), textcoords="offset points",
                    xytext=(4, -10), fontsize=7)
    bottom.set_ylabel("V", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.set_ylim(top=max(LIMIT_VOLTS, pair["volts"]) + 0.15)
    bottom.legend(loc="lower right", fontsize=7, frameon=False)

    # Mark the power-good rise in both panels
    for axes in (top, bottom):
        if pg_rise is not None:
            axes.axvline(pg_rise * 1e6, color="gray", linestyle=":", linewidth=0.8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3, alpha=0.5)
    if pg_rise is not None:
        top.annotate(f"PG rises at {pg_rise * 1e6:.2f} us", (pg_rise * 1e6, 0.6), textcoords="offset points",
                     xytext=(4, 0), fontsize=7, color="dimgray")
    bottom.set_xlim(0, time_us[-1])

    caption = (f"Corner {corner}, extracted stage and shunt, other blocks schematic. Plotted by {SCRIPT}.\n"
               f"{command_line(corner, prf_dbm, iload)}")
    figure.text(0.01, 0.01, caption, fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the wake from an empty store of one wake testbench run.")
    parser.add_argument("folder", type=Path, help="the run folder, or the --out folder of its signoff sim")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNG")
    options = parser.parse_args()

    # Find the run and its wake from empty
    folder = run_folder(options.folder)
    raw = folder / "empty.raw"
    if not raw.is_file():
        raise PlotError(f"no {raw}, so the wake from empty did not finish")
    corner, prf_dbm, iload = conditions(folder)
    print(f"wake plot: {corner}, {prf_dbm:g} dBm, {iload * 1e6:g} uA from {raw}", flush=True)

    # Read the waves and the devices
    waves = harvest.read_raw(raw)
    for name in ("v(vout)", "v(pg)"):
        if name not in waves:
            raise PlotError(f"{raw} holds no {name}")
    devices = macro_devices(folder)
    print(f"wake plot: {len(waves['time'])} points, {len(devices)} kit devices", flush=True)

    # Measure the figures of the wake
    pair = largest_pair(devices, waves)
    rises = harvest.rising_edges(waves["time"], waves["v(pg)"], waves["v(vout)"])
    pg_rise = rises[0] if rises else None
    peak = int(waves["v(vout)"].argmax())
    (high_pin, high_node), (low_pin, low_node) = pair["high"], pair["low"]
    print(f"wake plot: largest pair {pair['volts']:.3f} V on {pair['device']} ({pair['model']}), "
          f"{high_pin} ({high_node}) to {low_pin} ({low_node}) at {pair['time'] * 1e6:.3f} us")
    print(f"wake plot: PG rises at {f'{pg_rise * 1e6:.3f} us' if pg_rise is not None else 'no time (never)'}, "
          f"VOUT peak {waves['v(vout)'][peak]:.3f} V at {waves['time'][peak] * 1e6:.3f} us")

    # Write the picture
    options.out.mkdir(parents=True, exist_ok=True)
    png = options.out / f"wake_{f'{prf_dbm:g}'.replace('-', 'm')}dbm_{corner}.png"
    draw(png, corner, prf_dbm, iload, waves, pair, pg_rise)
    print(f"wake plot: wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, harvest.BenchError) as error:
        sys.exit(f"wake plot failed: {error}")
