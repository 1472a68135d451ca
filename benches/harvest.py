"""Harvester bench support"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
STORE = 100e-12
ANTENNA_OHMS = 73.0
PARENTS = ["top/rectifier.spice", "top/limiter.spice", "top/hilwatt.spice"]
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)


class BenchError(Exception):
    pass


def available_watts(prf_dbm):
    return 1e-3 * 10 ** (prf_dbm / 10)


# Netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, subcircuit)])} of every .subckt in the text, in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise BenchError(f"instance with no nodes: {line!r}")
            current[1].append((words[0], positional[:-1], positional[-1]))
    return found


def outer_nets(inner, mapping, prefix):
    """ngspice's names of an instance's nets: ports mapped outward, ground as 0, the rest under the prefix."""
    return ["0" if net in ("0", "gnd") else mapping.get(net, f"{prefix}.{net}") for net in inner]


def kit_devices(subcircuits, top, nodes, prefix):
    """[(path, [terminal node names], model)] of every kit device below an instance of top.

    nodes are the instance's outer node names, prefix its path (xdut); inner nets become prefix.net,
    as ngspice names them."""
    if top not in subcircuits:
        raise BenchError(f"no subcircuit {top}")
    ports, instances = subcircuits[top]
    if len(ports) != len(nodes):
        raise BenchError(f"{prefix} has {len(nodes)} nodes for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))
    found = []
    for instance, inner, model in instances:
        terminals = outer_nets(inner, mapping, prefix)
        if KIT_DEVICE.fullmatch(model):
            found.append((f"{prefix}.{instance}", terminals, model))
        else:
            found += kit_devices(subcircuits, model, terminals, f"{prefix}.{instance}")
    return found


# Simulation

def read_raw(path):
    """{vector name: array} of an ngspice binary raw file with real data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is no binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path} holds complex data")
    count = int(fields["No. Variables"])
    start = header.index("Variables:") + 1
    names = [line.split("\t")[2] for line in header[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    points = len(values) // count
    if points < 2:
        raise BenchError(f"{path} holds {points} points")
    table = values[: points * count].reshape(points, count)
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


DIODE_MODELS = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": ("diodeint", "rs=0"),
    "sky130_fd_pr__model__parasitic__diode_ps2dn": ("sky130_fd_pr__model__parasitic__diode_ps2dn_diode", "rs=0 cj=0 cjsw=0"),
}


def diode_fixes(devices):
    """altermod lines that take the deep n-well diodes' series resistance out.

    The kit gives these diodes rs = 900e-12, which ngspice scales by the area to about 1e-11 ohm,
    and the huge conductance leaves microamp rounding errors on the stage rails. The substrate
    junction also loses its capacitance, because the extracted stage already carries the deep
    n-well's capacitance to the substrate."""
    return [f"altermod {path}:{DIODE_MODELS[model][0]} {DIODE_MODELS[model][1]}"
            for path, _, model in devices if model in DIODE_MODELS]


def run_spice(netlist, folder, name, analysis, alters=(), minutes=40, write=True):
    """Run a netlist in batch mode with one analysis and return the raw file's vectors (or None) and the log."""
    folder = Path(folder)
    path, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    # One thread a run: the bench's pool and signoff's workers share the cores, and a second
    # thread doubled the CPU time of the macro's runs for no gain in speed.
    control = [".control", "set filetype=binary", "set num_threads=1", *alters, analysis, *([f"write {raw.name}"] if write else []), ".endc", ".end", ""]
    path.write_text(netlist + "\n" + "\n".join(control))
    raw.unlink(missing_ok=True)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT,
                                  cwd=folder, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice had not finished {path} after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|no such", line)]
    if done.returncode or bad or (write and not raw.exists()):
        raise BenchError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return (read_raw(raw) if write else None), text


def bench_header():
    """The signoff header and the cells under test, then the parent blocks."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    parents = [ROOT / path for path in PARENTS]
    lines = [f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{path}"' for path in parents)]
    text = "\n".join(Path(path).read_text() for path in [netlist, *parents])
    return "\n".join(lines), read_subcircuits(text)


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def macro_deck(title, header, initial, saves, stop, rf_on=1, rf_delay=0.0, uic=False, points_per_cycle=40, hold=None,
               carrier=FREQUENCY, load="{iload}"):
    """The macro behind the antenna and match, with VREF through 10 kohm, the kit inverter on PG, the store
    and the loads, and its transient. A hold voltage keeps the store there through the source VHOLD, and
    load is the current source's value or wave. Returns (netlist, analysis)."""
    step = 1 / carrier / points_per_cycle
    netlist = "\n".join([
        f"* {title}",
        header,
        f'.include "{ROOT / "benches" / "match.spice"}"',
        f".param rf_on={rf_on} rf_delay={rf_delay:.6g} carrier_hz={carrier:.9g}",
        "XANT RFP RFN 0 antenna_match",
        "XDUT RFP RFN VOUT PG VREF_IN 0 hilwatt",
        "VREF VREF_SRC 0 {vref}",
        "RREF VREF_SRC VREF_IN 10k",
        "XPGLOAD PG 0 0 VOUT VOUT PG_B sky130_fd_sc_hd__inv_1",
        "CSTORE VOUT 0 100p",
        "RLOAD VOUT 0 {rload}",
        f"ILOAD VOUT 0 {load}",
        *([f"VHOLD VOUT 0 {hold:.12f}"] if hold is not None else []),
        *([".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in initial.items())] if initial else []),
        *saves,
    ])
    return netlist, f"tran {step:.6g} {stop:.12g} 0 {step:.6g}" + (" uic" if uic else "")


def stage_levels(vout, resolved):
    """Initial node voltages of the chain at a store voltage: rails at thirds, and each stage's A and B
    either at its midpoint (RF about to run) or resolved, A at the high rail and B at the low one."""
    levels = {"vout": vout, "xdut.xrect.v1": vout / 3, "xdut.xrect.v2": 2 * vout / 3}
    for stage in range(3):
        low, high = vout * stage / 3, vout * (stage + 1) / 3
        levels[f"xdut.xrect.x{stage + 1}.a"] = high if resolved else (low + high) / 2
        levels[f"xdut.xrect.x{stage + 1}.b"] = low if resolved else (low + high) / 2
    return levels


MACRO_PINS = ["rfp", "rfn", "vout", "pg", "vref_in", "0"]


# Measurements

def window(time, wave, start, stop):
    """Samples of a wave between start and stop, with both ends interpolated.

    ngspice may end a run a rounding error short of its requested stop, so ends within a
    billionth of the run's length of the run are taken as the run's own ends."""
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise BenchError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, wave)


def average(time, wave, start, stop):
    times, values = window(time, wave, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def point_average(time, wave, start, stop):
    """Mean of a wave over the simulation points from the first at or after start to the last at or
    before stop.

    A held store's current alternates by hundreds of microamps from one time point to the next,
    the trapezoidal rule's ringing on the capacitance across the source. Over whole steps the
    ringing sums to the capacitor's charge change, which is nil, but an edge interpolated inside
    a step leaves up to half a step of it in the mean (30 nA over 100 cycles, at -14 dBm)."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) != len(wave) or not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise BenchError("a wave to average needs finite samples on rising times")
    slack = 1e-9 * (time[-1] - time[0])
    inside = np.flatnonzero((time >= start - slack) & (time <= stop + slack))
    if len(inside) < 2 or stop <= start:
        raise BenchError(f"fewer than two points lie between {start:g} and {stop:g} s")
    first, last = inside[0], inside[-1] + 1
    return float(np.trapezoid(wave[first:last], time[first:last]) / (time[last - 1] - time[first]))


def delivered_watts(time, vout, start, stop, rload, iload, store=STORE):
    """Mean power into the load plus the store's energy change, over the window."""
    times, volts = window(time, vout, start, stop)
    load = np.trapezoid(volts * volts / rload + volts * iload, times)
    stored = 0.5 * store * (volts[-1] ** 2 - volts[0] ** 2)
    return float((load + stored) / (stop - start))


def check_start(waves, top_volts, margin=0.3):
    """Fail on an operating point with any saved node outside the range of the store and the reference.

    The kit's res_xhigh_po can land a divider's operating point hundreds of volts away."""
    stray = {name: float(values[0]) for name, values in waves.items()
             if name.startswith("v(") and not -margin <= values[0] <= top_volts + margin}
    if stray:
        name, volts = max(stray.items(), key=lambda item: abs(item[1]))
        raise BenchError(f"false operating point: {name} starts at {volts:.3g} V with the store at {top_volts:.3g} V")


def vpair_max(devices, waves, start, stop):
    """Largest voltage between any two terminals of any device within the window, and that device."""
    worst, where = -1.0, None
    for path, terminals, _ in devices:
        levels = []
        for node in terminals:
            if node == "0":
                continue
            name = f"v({node})"
            if name not in waves:
                raise BenchError(f"no vector {name} for {path}")
            levels.append(window(waves["time"], waves[name], start, stop)[1])
        if "0" in terminals:
            levels.append(np.zeros_like(levels[0]) if levels else np.zeros(2))
        if len(levels) < 2:
            continue
        stack = np.vstack(levels)
        spread = float((stack.max(axis=0) - stack.min(axis=0)).max())
        if spread > worst:
            worst, where = spread, path
    if where is None:
        raise BenchError("no device with two terminals was found")
    return worst, where


def pg_high(waves):
    """True when PG ends above half of VOUT, as the kit inverter that it drives reads it."""
    return bool(waves["v(pg)"][-1] > waves["v(vout)"][-1] / 2)


def save_lines(devices, extra=()):
    nodes = sorted({node for _, terminals, _ in devices for node in terminals if node != "0"} | set(extra))
    return [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


# Held-store trials

TRIAL_CYCLES, AVERAGED, EXTEND_CYCLES, EXTENSIONS = 300, 100, 600, 4
# 40 points a carrier cycle. At 20 the trials took 57 % of the time, but the PCE into 33 kohm moved
# from 42.72 to 42.54 % at -10 dBm and from 17.18 to 18.22 % at -14 dBm (tt, the model testbench)
TRIAL_POINTS = 40
SCALED_RANGE = 1.5
SETTLE_SHARE = 1e-3


def settling(allowed, current):
    """Largest change between a trial's last two windows that counts as settled: allowed amperes and a
    thousandth of the current."""
    return allowed + SETTLE_SHARE * abs(current)


class HeldStore:
    """Trials of the macro with its store held at a voltage by VHOLD, and the current that the load,
    limiter, monitor and bias draw there with RF off."""

    def __init__(self, header, fixes, saves, folder, reference, carrier=FREQUENCY, rf_on=1, prefix="",
                 cycles=TRIAL_CYCLES, points_per_cycle=TRIAL_POINTS):
        self.header, self.fixes, self.folder = header, fixes, Path(folder)
        self.cycles, self.points_per_cycle = cycles, points_per_cycle
        self.saves = [*saves, ".save i(vhold)"]
        self.reference, self.carrier, self.rf_on, self.prefix = reference, carrier, rf_on, prefix
        self.period = 1 / carrier
        self.trials, self.runs = [], 0

    def load_deck(self, title, hold, steered):
        """The macro with RF off and its store held, the bias steered to its running state at a store of
        steered volts, for operating points; counts the run."""
        self.runs += 1
        netlist, _ = macro_deck(title, self.header, {}, [".save i(vhold)"], TRIAL_CYCLES * self.period, rf_on=0,
                                hold=hold, carrier=self.carrier)
        return netlist + f"\n.nodeset v(xdut.ok)={steered:.6f}"

    def demand(self, volts):
        """Current the held store supplies with RF off at each voltage, from an operating point each,
        with the bias steered to its running state.

        Operating points in turn, not a DC sweep: under the sign-off's simulator settings
        (ngbehavior=hsa) nearly every point of a sweep of the load curve started gmin stepping
        afresh, and 21 points took 34 s against 19 s as operating points (ss_cold, -14 dBm)."""
        netlist = self.load_deck("load curve", volts[0], max(volts))
        steps = " ".join(f"{volt:.12g}" for volt in volts)
        analysis = f"foreach level {steps}\nalter vhold dc = $level\nop\nprint i(vhold)\nend"
        _, log = run_spice(netlist, self.folder, f"{self.prefix}load{self.runs}", analysis, self.fixes, write=False)
        found = [-float(value) for value in re.findall(r"^i\(vhold\) = (\S+)", log, re.M)]
        if len(found) != len(volts):
            raise BenchError(f"the load curve gave {len(found)} currents for {len(volts)} voltages")
        return found

    def meet(self, ends, low, high):
        """Store voltage between low and high at which the rectifier's line through one or two (volts, amps)
        ends meets the load curve, within a nanovolt, or None where it does not, by bisection on
        operating points in one ngspice run."""
        netlist = self.load_deck("load curve meeting", low, high)
        return meet_by_bisection(netlist, self.folder, f"{self.prefix}meet{self.runs}", ends, low, high, self.fixes)

    def start_levels(self, precharge):
        """Rectifier nodes from the settled trial nearest the precharge, scaled to it, or at thirds.

        Each stage's A and B settle well away from their midpoint at weak drive (about 80 % of the
        stage voltage at ss_cold, -14 dBm), over hundreds of cycles, so a scaled settled state
        shortens the trials near the balance. It is taken only within a factor of 1.5, because
        at a store of a few tens of millivolts A and B sit far above it."""
        nearest = min(self.trials, key=lambda trial: abs(math.log(trial["volts"] / precharge)), default=None)
        if nearest is None or not 1 / SCALED_RANGE <= precharge / nearest["volts"] <= SCALED_RANGE:
            levels = stage_levels(precharge, resolved=False)
            del levels["vout"]
            return levels
        scale = precharge / nearest["volts"]
        return {node: volts * scale for node, volts in nearest["means"].items() if node.startswith("xdut.xrect.")}

    def window_means(self, waves, stop):
        """Mean of every saved node over the last averaged cycles, less the held store."""
        return {name[2:-1]: average(waves["time"], values, stop - AVERAGED * self.period, stop)
                for name, values in waves.items() if name.startswith("v(") and name != "v(vout)"}

    def measure(self, precharge, allowed):
        """Hold the store at the precharge until the mean current it takes over the last cycles agrees with
        the cycles before within allowed amperes and a thousandth of that current, continuing from the
        window means of the run before. Returns the trial, or None where it does not settle.

        A trial far above the balance, where the shunt takes milliamps, settles only to a share of its
        own current, while a trial near the balance is held to the allowed current alone."""
        number = len(self.trials) + 1
        levels = self.start_levels(precharge)
        for segment in range(EXTENSIONS + 1):
            cycles = self.cycles if segment == 0 else EXTEND_CYCLES
            stop = cycles * self.period
            netlist, analysis = macro_deck("rf trial", self.header, levels, self.saves, stop, rf_on=self.rf_on,
                                           hold=precharge, carrier=self.carrier, points_per_cycle=self.points_per_cycle)
            netlist += f"\n.nodeset v(xdut.ok)={precharge:.6f}"
            waves, _ = run_spice(netlist, self.folder, f"{self.prefix}trial{number}_{segment}", analysis, self.fixes)
            check_start(waves, max(precharge, self.reference))
            earlier = point_average(waves["time"], waves["i(vhold)"], stop - 2 * AVERAGED * self.period, stop - AVERAGED * self.period)
            current = point_average(waves["time"], waves["i(vhold)"], stop - AVERAGED * self.period, stop)
            print(f"{self.prefix}trial {number}.{segment}: store held at {precharge:.9f} V takes {current:+.4g} A "
                  f"(the cycles before {earlier:+.4g} A)", file=sys.stderr, flush=True)
            levels = self.window_means(waves, stop)
            if abs(current - earlier) <= settling(allowed, current):
                break
        else:
            return None

        # Read the load with the same operating point as the load curve, so that the two agree
        trial = {"volts": precharge, "surplus": current, "supplied": current + self.demand([precharge])[0],
                 "waves": waves, "stop": stop, "means": levels}
        self.trials.append(trial)
        return trial


# Search

MEET_RESOLUTION = 1e-9


def bisection_script(ends, low, high, resolution=MEET_RESOLUTION):
    """ngspice commands that find where the line through one or two (volts, amps) ends meets the current
    drawn from the held store VHOLD, between low and high, by bisection. They print the surplus (line
    less drawn current) at both ends and the final interval. The interval and the midpoint are kept
    in the constants plot, which every operating point's plot can read."""
    if not 1 <= len(ends) <= 2 or not low < high:
        raise BenchError(f"a meeting needs one or two ends and a rising interval, not {ends} over {low} to {high}")
    (v0, i0), (v1, i1) = (list(ends) * 2)[:2]
    slope = 0.0 if v1 == v0 else (i1 - i0) / (v1 - v0)

    def surplus(volts):
        return f"{i0:.15g} + {slope:.15g} * ({volts} - {v0:.15g}) + i(vhold)"

    rounds = max(1, math.ceil(math.log2((high - low) / resolution)))
    return "\n".join([
        "set numdgt=15",
        # vectors assigned from another plot must exist in the constants plot first
        "setplot const", "let surplus_low = 0", "let surplus_high = 0", "let lo = 0", "let hi = 0", "let mid = 0",
        f"alter vhold dc = {low:.15g}", "op", f"let const.surplus_low = {surplus(f'{low:.15g}')}",
        f"alter vhold dc = {high:.15g}", "op", f"let const.surplus_high = {surplus(f'{high:.15g}')}",
        "setplot const", f"let lo = {low:.15g}", f"let hi = {high:.15g}",
        f"repeat {rounds}",
        "setplot const", "let mid = (lo + hi) / 2", "alter vhold dc = mid", "op",
        f"let s = {surplus('const.mid')}",
        "if s >= 0", "let const.lo = const.mid", "else", "let const.hi = const.mid", "end",
        "end",
        "setplot const", "print surplus_low surplus_high lo hi",
    ])


def read_bisection(log):
    """Meeting voltage from the printed ends and interval of a bisection, or None where the surplus does not
    fall through zero between the ends."""
    found = {}
    for name in ("surplus_low", "surplus_high", "lo", "hi"):
        values = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(values) != 1:
            raise BenchError(f"the bisection printed {len(values)} values of {name}")
        found[name] = float(values[0])
    if not found["surplus_low"] >= 0 >= found["surplus_high"]:
        return None
    return (found["lo"] + found["hi"]) / 2


def meet_by_bisection(netlist, folder, name, ends, low, high, alters=()):
    """Run the bisection on a deck whose store is held by VHOLD; the meeting voltage or None."""
    _, log = run_spice(netlist, folder, name, bisection_script(ends, low, high), alters, write=False)
    return read_bisection(log)


def crossing(volts, surplus):
    """Interval of a sampled, falling surplus that holds its sign change, or None."""
    for index in range(len(volts) - 1):
        if surplus[index] >= 0 >= surplus[index + 1]:
            return volts[index], volts[index + 1]
    return None


def zoom(surplus_at, low, high, points=21, rounds=7):
    """Store voltage where a falling surplus crosses zero, by sampling ever narrower intervals.

    surplus_at takes a list of voltages and returns the surplus at each. Returns None where the
    first interval holds no crossing."""
    for _ in range(rounds):
        volts = [low + (high - low) * index / (points - 1) for index in range(points)]
        found = crossing(volts, surplus_at(volts))
        if found is None:
            return None
        low, high = found
    return (low + high) / 2


def zoom_meeting(demand):
    """meet(ends, start, stop) for next_precharge, by zoom over demand, a load curve given at a list of
    voltages: where the rectifier's line through one or two (volts, amps) ends meets it, or None."""
    def meet(ends, start, stop):
        return zoom(lambda volts: [supply - drawn for supply, drawn in zip(supply_line(ends, volts), demand(volts))],
                    start, stop)
    return meet


def next_precharge(readings, demand, low, high, meet=None):
    """Next store voltage to try, or None where no balance lies between low and high.

    readings are (volts, surplus, supplied) of the trials so far: the current that the held store
    takes, and the rectifier's own current (surplus plus the load curve). demand gives the load
    curve at a list of voltages, and meet(ends, start, stop), where given, finds in its place the
    store voltage at which the rectifier's line through one or two ends meets the load curve
    between start and stop (HeldStore.meet). The rectifier gives less current the higher the store, so a flat
    line through the reading nearest the balance crosses the load curve beyond it, and the next
    trial brackets the balance. Within the bracket the line runs through the two readings nearest
    the balance, and the bracket's middle is taken where it meets the load curve outside."""
    gaining = [reading for reading in readings if reading[1] > 0]
    losing = [reading for reading in readings if reading[1] < 0]
    if not gaining and not losing:
        raise BenchError("the search needs a reading with a store current")
    below = max(gaining, key=lambda reading: reading[0]) if gaining else None
    above = min(losing, key=lambda reading: reading[0]) if losing else None

    meet = meet or zoom_meeting(demand)

    # Inside a bracket, on the line through its ends
    if below and above:
        if below[0] >= above[0]:
            raise BenchError(f"the store gains current at {below[0]:.6g} V but loses it at {above[0]:.6g} V, below that")
        nearest = sorted(readings, key=lambda reading: abs(reading[1]))[:2]
        ends = [(reading[0], reading[2]) for reading in nearest]
        guess = meet(ends, below[0], above[0])
        if guess is None or not below[0] < guess < above[0]:
            guess = (below[0] + above[0]) / 2
        return guess

    # Beyond every reading, on a flat line that overshoots the balance
    if above:
        if above[0] <= low:
            return None
        guess = meet([(above[0], above[2])], low, above[0])
        return low if guess is None else guess
    if below[0] >= high:
        return None
    guess = meet([(below[0], below[2])], below[0], high)
    return high if guess is None else guess


def supply_line(readings, volts):
    """Rectifier current at each voltage, constant from one reading or on the line through two."""
    if not 1 <= len(readings) <= 2:
        raise BenchError(f"the rectifier's current needs one or two readings, not {len(readings)}")
    if len(readings) == 1 or readings[0][0] == readings[1][0]:
        return [readings[0][1] for _ in volts]
    (v0, i0), (v1, i1) = readings
    return [i0 + (i1 - i0) * (volt - v0) / (v1 - v0) for volt in volts]


# Wake records

def rising_edges(time, wave, supply, low=0.3, high=0.7):
    """Times at which a logic wave rises, read against its own supply with a hysteresis band.

    A rise counts when the wave passes high times the supply after it was last below low
    times the supply, so the ripple of a slow ramp does not count twice."""
    time, wave, supply = (np.asarray(values, dtype=float) for values in (time, wave, supply))
    if not len(time) == len(wave) == len(supply) or len(time) < 2:
        raise BenchError("a logic wave needs time, wave and supply of one length, two samples at least")
    if not np.all(np.isfinite(wave)) or not np.all(np.isfinite(supply)):
        raise BenchError("a logic wave holds a value that is not a number")
    share = np.where(supply > 0, wave / np.where(supply > 0, supply, 1), 0.0)
    edges, armed = [], share[0] < high
    for index in range(1, len(time)):
        if share[index] < low:
            armed = True
        elif armed and share[index] >= high:
            edges.append(float(time[index]))
            armed = False
    return edges


def time_above(time, wave, level):
    """Total time that a wave spends above a level, with crossings interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise BenchError("a wave for its time above a level needs matching finite samples")
    total = 0.0
    for t0, t1, v0, v1 in zip(time[:-1], time[1:], wave[:-1], wave[1:]):
        if v0 >= level and v1 >= level:
            total += t1 - t0
        elif v0 >= level or v1 >= level:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            total += (t1 - cross) if v1 >= level else (cross - t0)
    return total


def cycle_means(time, wave, period):
    """Mean of a wave over each whole carrier cycle, at the cycles' ends."""
    time = np.asarray(time, dtype=float)
    count = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if count < 1:
        raise BenchError("the run is shorter than one carrier cycle")
    ends = time[0] + period * np.arange(1, count + 1)
    grid = np.linspace(time[0], ends[-1], 20 * count + 1)
    values = np.interp(grid, time, np.asarray(wave, dtype=float))
    steps = (values[:-1] + values[1:]) / 2
    return ends, steps.reshape(count, 20).mean(axis=1)


# Input impedance

def match_parts(path=ROOT / "benches" / "match.spice"):
    """Total series inductance, coil resistance per leg and shunt capacitance of the generated match."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    found = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0].upper() in ("LMATCHP", "LMATCHN", "RCOILP", "CMATCH"):
            value = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", parts[3], re.I)
            if not value:
                raise BenchError(f"cannot read {parts[0]} = {parts[3]} in {path}")
            found[parts[0].upper()] = float(value.group(1)) * units[value.group(2).lower()]
    missing = {"LMATCHP", "LMATCHN", "RCOILP", "CMATCH"} - set(found)
    if missing:
        raise BenchError(f"{path} has no {', '.join(sorted(missing))}")
    return found["LMATCHP"] + found["LMATCHN"], found["RCOILP"], found["CMATCH"]


def rf_wire_farads(path=ROOT / "top" / "rectifier.spice"):
    """Differential capacitance of the rectifier parent's RF bus wire loads: the load across the pins
    and the two loads to VSS in series."""
    units = {"f": 1e-15, "p": 1e-12}
    found = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0].upper() in ("CWIRE_RFP", "CWIRE_RFN", "CWIRE_RF"):
            value = re.fullmatch(r"([0-9.eE+-]+)([fp])", parts[3], re.I)
            if not value:
                raise BenchError(f"cannot read {parts[0]} = {parts[3]} in {path}")
            found[parts[0].upper()] = float(value.group(1)) * units[value.group(2).lower()]
    missing = {"CWIRE_RFP", "CWIRE_RFN", "CWIRE_RF"} - set(found)
    if missing:
        raise BenchError(f"{path} has no {', '.join(sorted(missing))}")
    legs = found["CWIRE_RFP"] * found["CWIRE_RFN"] / (found["CWIRE_RFP"] + found["CWIRE_RFN"])
    return found["CWIRE_RF"] + legs


def fundamental(time, wave, start, stop, frequency):
    """Phasor of a wave's component at the frequency over a window of whole cycles, as c - js."""
    times, values = window(time, wave, start, stop)
    phase = 2 * np.pi * frequency * times
    span = stop - start
    cosine = np.trapezoid(values * np.cos(phase), times) / span
    sine = np.trapezoid(values * np.sin(phase), times) / span
    return complex(2 * cosine, -2 * sine)


def resonance_hz(resistance, capacitance, inductance):
    """Frequency at which a series inductor into a parallel R and C looks resistive, or None."""
    if min(resistance, capacitance, inductance) <= 0:
        raise BenchError("the resonance needs positive R, C and L")
    squared = 1 / (inductance * capacitance) - 1 / (resistance * capacitance) ** 2
    return math.sqrt(squared) / (2 * math.pi) if squared > 0 else None


def mismatch_db(resistance, capacitance, inductance, coil_ohms, frequency, source_ohms=ANTENNA_OHMS):
    """Power lost by reflection at the source, in dB, looking into the coils and a parallel R and C."""
    omega = 2 * math.pi * frequency
    load = 2 * coil_ohms + 1j * omega * inductance + 1 / (1 / resistance + 1j * omega * capacitance)
    reflected = abs((load - source_ohms) / (load + source_ohms)) ** 2
    return -10 * math.log10(1 - reflected)
