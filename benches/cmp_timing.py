#!/usr/bin/env python3
"""Comparator bank bench: trip points, decision time with 1 mV of overdrive, kickback onto the inputs and the bank's supply current."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # this tree's canard, also in signoff's patched copies

from canard import CanardError, spice  # noqa: E402

CELL = "cmp_bank"
NAMES = ("zero", "pos_quarter", "neg_quarter", "pos_half", "neg_half")
THRESHOLDS_VR = (0.0, 0.25, -0.25, 0.5, -0.5)
PINS = ("inp", "inn", "refp", "refn", "out", "outb")
SHARED = ("clk", "vdd", "vss")
PORTS = list(SHARED) + [f"{pin}{k}" for k in range(len(NAMES)) for pin in PINS]
# the interface's differential reference, and the common mode of inputs and references
VR = 0.6
VCM = 0.55
PERIOD = 100e-9          # 10 MS/s; the bank evaluates while clk is high
EDGE = 50e-12
SWITCH = 1.1 * PERIOD    # the second cycle's input is applied early in the first reset phase
PRESET = 0.1             # V beyond the threshold in the first cycle, to set the held decision
OVERDRIVE = 1e-3
SEARCH = 0.05            # V either side of the threshold
BISECTIONS = 11
R_SOURCE = 1e3           # kickback: every input and reference pin is driven through this
C_LOAD = 5e-15           # the q logic's gate on each output
STEP = 0.1e-9
TIMEOUT_S = 900
# bank lo holds a low decision from the first cycle and must rise; bank hi the opposite
BANKS = {"lo": -1, "hi": +1}


class BenchError(Exception):
    pass


def read_cell(netlist):
    """The netlist's text and the cell's port order."""
    ports, _, text = spice.subckt(netlist, CELL)
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"netlist {netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return text, ports


def element_nets(line):
    """The nets of one line of the cell, or None for a comment or a control line."""
    fields = line.split()
    if not fields or fields[0][0] in "*.":
        return None
    kind = fields[0][0].lower()
    if kind == "x":
        return [field for field in fields[1:] if "=" not in field][:-1]
    if kind in "mcrdl":
        return fields[1:5 if kind == "m" else 3]
    raise BenchError(f"{CELL}: cannot tell the nets of '{line.strip()}' to separate its comparators")


def isolate(text, ports, members):
    """The cell with comparators `members` alone, as (text, ports): the elements on their nets, those
    on clk, vdd and vss only, and their pins."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s[^\n]*\n(.*?)^\.ends\b", text)
    chosen = set(members)
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # nets joined through any element but the shared ones
    elements = []
    for line in match[1].split("\n"):
        nets = element_nets(line)
        own = [net for net in nets or () if net not in SHARED]
        for net in own[1:]:
            parent[root(net)] = root(own[0])
        elements.append((line, own[0] if own else None))
    owners = {}
    for k in range(len(NAMES)):
        for pin in PINS:
            owners.setdefault(root(f"{pin}{k}"), set()).add(k)
    for group in owners.values():
        if group & chosen and group - chosen:
            *others, last = sorted(group)
            raise BenchError(f"{CELL}: comparators {', '.join(map(str, others))} and {last} share nets other than "
                             f"{', '.join(SHARED)}, so they can only be simulated together")

    kept = [line for line, net in elements if net is None or owners.get(root(net), set()) & chosen]
    pins = {f"{pin}{k}" for k in chosen for pin in PINS}
    kept_ports = [port for port in ports if port in SHARED or port in pins]
    cell = f".subckt {CELL} {' '.join(kept_ports)}\n" + "\n".join(kept)
    return text[:match.start()] + cell + text[match.end(1):], kept_ports


def present(ports):
    """The comparators whose pins the cell has."""
    return [k for k in range(len(NAMES)) if f"inp{k}" in ports]


def read_vdd(header):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())
    if not match:
        raise BenchError(f"header {header}: no .param vdd (the corner's supply)")
    return float(match.group(1))


def thresholds():
    return [fraction * VR for fraction in THRESHOLDS_VR]


def bank(name, ports, tests, r_source=None):
    """One instance of the bank with its sources; tests[k] = differential input of comparator k in the second cycle.
    Every input and reference pin is driven through r_source, or straight from its source when None."""
    held = BANKS[name]
    lines = [f"vdd_{name} vdd_{name} 0 {{vdd}}"]

    def drive(pin, k, source):
        node = f"{pin}{k}_{name}"
        if r_source is None:
            return [f"v{pin}s{k}_{name} {node} 0 {source}"]
        return [f"v{pin}s{k}_{name} {pin}s{k}_{name} 0 {source}", f"r{pin}{k}_{name} {pin}s{k}_{name} {node} {r_source:g}"]

    for k, second in tests.items():
        threshold = thresholds()[k]
        first = threshold + held * PRESET
        for pin, sign in (("inp", +1), ("inn", -1)):
            a, b = VCM + sign * first / 2, VCM + sign * second / 2
            lines += drive(pin, k, f"pwl(0 {a:.7f} {SWITCH:.6g} {a:.7f} {SWITCH + 1e-9:.6g} {b:.7f})")
        for pin, sign in (("refp", +1), ("refn", -1)):
            lines += drive(pin, k, f"{VCM + sign * threshold / 2:.7f}")
        lines.append(f"cout{k}_{name} out{k}_{name} 0 {C_LOAD:g}")
        lines.append(f"coutb{k}_{name} outb{k}_{name} 0 {C_LOAD:g}")
    nets = {"clk": "clk", "vdd": f"vdd_{name}", "vss": "0"}
    lines.append(f"x{name} " + " ".join(nets.get(port, f"{port}_{name}") for port in ports) + f" {CELL}")
    return lines


def simulate(folder, label, what, header, cell_file, ports, tests, stop, measures, r_source=None):
    """Runs one deck; returns the log and the printed values {name: float}."""
    deck = (HERE / "cmp_timing.sp").read_text()
    banks = [line for name in BANKS for line in bank(name, ports, tests[name], r_source)]
    fill = {"{WHAT}": what, "{HEADER}": f'.include "{header}"', "{CELLS}": f'.include "{cell_file}"',
            "{RISE}": f"{PERIOD / 2:g}", "{EDGE}": f"{EDGE:g}", "{HIGH}": f"{PERIOD / 2 - EDGE:g}", "{PERIOD}": f"{PERIOD:g}",
            "{BANKS}": "\n".join(banks), "{STEP}": f"{STEP:g}", "{STOP}": f"{stop:g}", "{MEASURES}": "\n".join(measures)}
    for key, value in fill.items():
        deck = deck.replace(key, value)
    path = folder / f"{label}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S, env=env,
                              preexec_fn=spice.ending_with_this_process())
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    bad = spice.ngspice_errors(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({(bad or ['exit code %d' % done.returncode])[0]}); see {folder}/{label}.log")
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number; see {folder}/{label}.log") from None
    return values


def decided_high(values, k, name, vdd, folder, label):
    key = f"o{k}_{name}"
    if key not in values:
        raise BenchError(f"ngspice printed no {key}; see {folder}/{label}.log")
    return values[key] > vdd / 2


def search(folder, header, cell_file, ports, vdd):
    """Trip points (V, against each threshold) of every comparator from below (bank lo) and above (bank hi)."""
    members = present(ports)
    bounds = {name: {k: [-SEARCH, SEARCH] for k in members} for name in BANKS}
    measures = [f"meas tran o{k}_{name} find v(out{k}_{name}) at={2 * PERIOD - 1e-9:g}" for name in BANKS for k in members]
    for step in range(BISECTIONS):
        tests = {name: {k: thresholds()[k] + sum(bounds[name][k]) / 2 for k in members} for name in BANKS}
        label = f"search_{step}"
        values = simulate(folder, label, f"trip search, step {step + 1}", header, cell_file, ports, tests, 2 * PERIOD, measures)
        for name in BANKS:
            for k in members:
                middle = sum(bounds[name][k]) / 2
                bounds[name][k][0 if not decided_high(values, k, name, vdd, folder, label) else 1] = middle
    trips = {}
    for name in BANKS:
        for k, (low, high) in bounds[name].items():
            if low == -SEARCH or high == SEARCH:
                raise BenchError(f"comparator {k} ({NAMES[k]}, bank {name}) did not trip within {SEARCH * 1e3:g} mV "
                                 f"of its threshold; see {folder}/search_*.log")
            trips[name, k] = (low + high) / 2
    return trips


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"too few time points between {start:g} and {stop:g} s")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def window_integral(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"too few time points between {start:g} and {stop:g} s")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)))


def vector(data, name, raw):
    for key in (name, name.lower()):
        if key in data:
            return data[key]
    raise BenchError(f"raw file {raw}: no vector {name}")


def beyond(trips):
    """Second-cycle inputs OVERDRIVE past each comparator's own trip point, against its held decision."""
    return {name: {k: thresholds()[k] + trip - held * OVERDRIVE for (side, k), trip in trips.items() if side == name}
            for name, held in BANKS.items()}


def timing(folder, header, cell_file, ports, vdd, trips):
    """Decision time (s) of each comparator, the worse of its two senses, and the mean supply current
    (A) of each bank over the second cycle, in which every comparator changes its decision."""
    raw = folder / "timing.raw"
    members = present(ports)
    measures = []
    for name, held in BANKS.items():
        rising = "out" if held < 0 else "outb"
        for k in members:
            measures.append(f"meas tran td{k}_{name} trig v(clk) val={vdd / 2:g} rise=2 "
                            f"targ v({rising}{k}_{name}) val={vdd / 2:g} rise=1 td={1.2 * PERIOD:g}")
            measures.append(f"meas tran o{k}_{name} find v(out{k}_{name}) at={2 * PERIOD - 1e-9:g}")
    saved = (["v(clk)"] + [f"v({net}{k}_{name})" for name in BANKS for k in members for net in ("out", "outb")]
             + [f"i(v{pin}s{k}_{name})" for name in BANKS for k in members for pin in ("inp", "inn")]
             + [f"i(vdd_{name})" for name in BANKS])
    measures.append(f"write {raw.name} " + " ".join(saved))
    values = simulate(folder, "timing", "decision time and supply current", header, cell_file, ports, beyond(trips),
                      2.5 * PERIOD, measures)
    for name, held in BANKS.items():
        for k in members:
            if decided_high(values, k, name, vdd, folder, "timing") != (held < 0):
                raise BenchError(f"comparator {k} ({NAMES[k]}, bank {name}) kept its held decision at {OVERDRIVE * 1e3:g} mV "
                                 f"past its own trip point; see {folder}/timing.log")
            if f"td{k}_{name}" not in values:
                raise BenchError(f"ngspice printed no td{k}_{name}; see {folder}/timing.log")
    _, data = spice.read_raw(raw)
    time = vector(data, "time", raw)
    rise = 1.5 * PERIOD
    decide = {k: max(values[f"td{k}_{name}"] for name in BANKS) for k in members}
    current = {name: -window_mean(time, vector(data, f"i(vdd_{name})", raw), rise, rise + PERIOD) for name in BANKS}
    return decide, current


def kickback(folder, header, cell_file, ports, trips, r_source):
    """Peak disturbance (V) of each comparator's input pins, driven through r_source, over the second
    cycle's two clock edges and over its evaluation alone, and the charge (C) that flows into the
    worse pin while it evaluates."""
    raw = folder / "kickback.raw"
    members = present(ports)
    saved = [f"v({pin}{suffix}{k}_{name})" for name in BANKS for k in members for pin in ("inp", "inn") for suffix in ("", "s")]
    simulate(folder, "kickback", f"kickback through {r_source:g} ohm", header, cell_file, ports, beyond(trips), 2.5 * PERIOD,
             [f"write {raw.name} " + " ".join(saved)], r_source)
    _, data = spice.read_raw(raw)
    time = vector(data, "time", raw)
    rise, fall = 1.5 * PERIOD, 2 * PERIOD
    cycle = (time >= rise - 1e-9) & (time <= 2.5 * PERIOD)
    evaluating = (time >= rise - 1e-9) & (time <= fall - 1e-9)
    peaks, evaluation, charges = {}, {}, {}
    for k in members:
        found_peaks, found_evaluation, found_charges = [], [], []
        for name in BANKS:
            for pin in ("inp", "inn"):
                disturbance = vector(data, f"v({pin}{k}_{name})", raw) - vector(data, f"v({pin}s{k}_{name})", raw)
                found_peaks.append(float(np.max(np.abs(disturbance[cycle]))))
                found_evaluation.append(float(np.max(np.abs(disturbance[evaluating]))))
                found_charges.append(-window_integral(time, disturbance, rise - 1e-9, fall - 1e-9) / r_source)
        peaks[k], evaluation[k] = max(found_peaks), max(found_evaluation)
        charges[k] = max(found_charges, key=abs)
    return peaks, evaluation, charges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--source-ohm", type=float, default=R_SOURCE, help="resistance in series with every input and reference pin")
    parser.add_argument("--comparator", type=int, action="append", choices=range(len(NAMES)), metavar="K",
                        help="simulate comparator K (0 to 4) without the others, which are removed from the cell; may be "
                             "given more than once. The bank's figures then cover these comparators only")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise BenchError("no netlist: give --netlist or run under signoff (SIGNOFF_NETLIST)")
        if not args.header:
            raise BenchError("no model header: give --header or run under signoff (SIGNOFF_HEADER)")
        if not Path(args.header).is_file():
            raise BenchError(f"header {args.header}: no such file")
        folder = Path(args.dir or ".").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        cell_text, ports = read_cell(args.netlist)
        if args.comparator:
            cell_text, ports = isolate(cell_text, ports, sorted(set(args.comparator)))
        vdd = read_vdd(args.header)
        if not (folder / ".spiceinit").is_file():
            kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech/ngspice/.spiceinit")
            if not os.environ.get("PDK_ROOT") or not kit.is_file():
                raise BenchError("no .spiceinit in the run folder and none under $PDK_ROOT (the kit's PSP models need it)")
            shutil.copy(kit, folder / ".spiceinit")
        cell_file = folder / "cmp_timing_cell.spice"
        cell_file.write_text(cell_text)
        header = Path(args.header).resolve()
        if not args.source_ohm > 0:
            raise BenchError(f"--source-ohm {args.source_ohm:g} must be above 0")
        trips = search(folder, header, cell_file, ports, vdd)
        for k in present(ports):
            name = NAMES[k]
            print(f"trip_{name}_up_mv = {trips['lo', k] * 1e3:.4f}")
            print(f"trip_{name}_down_mv = {trips['hi', k] * 1e3:.4f}")
        decide, current = timing(folder, header, cell_file, ports, vdd, trips)
        peaks, evaluation, charges = kickback(folder, header, cell_file, ports, trips, args.source_ohm)
        for k in present(ports):
            name = NAMES[k]
            print(f"t_decide_{name}_ns = {decide[k] * 1e9:.4f}")
            print(f"kick_{name}_mv = {peaks[k] * 1e3:.4f}")
            print(f"kick_eval_{name}_mv = {evaluation[k] * 1e3:.4f}")
            print(f"q_kick_{name}_fc = {charges[k] * 1e15:.4f}")
        print(f"t_decide_ns = {max(decide.values()) * 1e9:.4f}")
        print(f"kick_mv = {max(peaks.values()) * 1e3:.4f}")
        print(f"i_bank_ua = {max(current.values()) * 1e6:.4f}")
        print(f"r_source_ohm = {args.source_ohm:g}")
    except (BenchError, CanardError) as error:
        print(f"cmp_timing bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
