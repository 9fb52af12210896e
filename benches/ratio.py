#!/usr/bin/env python3
"""Capacitor array bench: the ratio (Cs1+Cs2)/Cf of each side and the array's parasitics, from the extracted cell."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # this tree's canard, also in signoff's patched copies

from canard import CanardError, spice  # noqa: E402
CELL = "cap_array"
PORTS = ["sum_p", "sum_n", "cs1_p", "cs2_p", "cf_p", "cs1_n", "cs2_n", "cf_n", "vss"]
DRIVEN = PORTS[:-1]
FREQ = 1e6
NOMINAL = 1.0


class BenchError(Exception):
    pass


def read_cell(netlist):
    """The netlist's text with mm_ok=1 on every cap_cmim, and the cell's port order."""
    ports, cell_body, text = spice.subckt(netlist, CELL)
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"netlist {netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not re.search(r"(?im)^x\S*\s+\S+\s+\S+\s+cap_cmim\b", cell_body):
        raise BenchError(f"netlist {netlist}: {CELL} holds no cap_cmim")
    # mm_ok=1 is the kit's switch for MIM mismatch; it acts only where the header loads a _mismatch corner
    body = re.sub(r"(?im)^(x\S*\s+\S+\s+\S+\s+cap_cmim\b(?:(?!\bmm_ok\s*=).)*)$", r"\1 mm_ok=1", text)
    return body, ports


def run(cell_text, ports, header, folder):
    """Capacitance in F between every driven port and every other port, {(driven, held): C}."""
    deck = (HERE / "ratio.sp").read_text().replace("{PORTS}", " ".join(ports))
    deck = deck.replace("{SOURCES}", "\n".join(f"v{p} {p} 0 dc 0 ac 0" for p in PORTS))
    # all drives in one session: a mismatch sample is drawn once, at parse time
    drives = []
    for k, driven in enumerate(DRIVEN):
        if k:
            drives.append(f"alter @v{DRIVEN[k - 1]}[acmag]=0")
        drives.append(f"alter @v{driven}[acmag]=1")
        drives.append(f"ac lin 1 {FREQ:g} {FREQ:g}")
        for held in PORTS:
            if held != driven:
                drives.append(f"let c_{driven}__{held} = imag(i(v{held}))/(2*pi*{FREQ:g})")
                drives.append(f"print c_{driven}__{held}")
    deck = deck.replace("{DRIVES}", "\n".join(drives))
    (folder / "ratio_cell.spice").write_text(cell_text)
    deck = deck.replace("{HEADER}", f'.include "{header}"' if header else "").replace("{CELLS}", f'.include "{folder / "ratio_cell.spice"}"')
    path = folder / "ratio.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600,
                              preexec_fn=spice.ending_with_this_process())
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {path}") from None
    log = done.stdout + done.stderr
    (folder / "ratio.log").write_text(log)
    bad = spice.ngspice_errors(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {folder}/ratio.log")
    found = {}
    for driven, held, value in re.findall(r"(?m)^c_(\w+?)__(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[driven, held] = float(value)
        except ValueError:
            raise BenchError(f"c_{driven}__{held} = {value} is not a number; see {folder}/ratio.log") from None
    for driven in DRIVEN:
        for held in PORTS:
            if held != driven and (driven, held) not in found:
                raise BenchError(f"ngspice printed no c_{driven}__{held}; see {folder}/ratio.log")
    return found


def coupling(caps, a, b):
    """Capacitance between ports a and b, from whichever of them was driven (the first on both)."""
    return caps[a, b] if (a, b) in caps else caps[b, a]


def side_caps(caps, side):
    """{group: C} of the three groups of one side, seen from its summing node."""
    return {f"{part}_{side}": caps[f"sum_{side}", f"{part}_{side}"] for part in ("cs1", "cs2", "cf")}


def parasitics(caps, side):
    """One side's parasitics in F, and its feedback factor.

    cp: all of the summing node's capacitance but its own groups, the bridge to the other summing
    node counted twice (it sees the opposite swing in differential mode). beta: Cf over the sum.
    in_load: the sampling phase's load on the joined bottom plates besides their own summing node
    (vss and the other summing node, both held then)."""
    other = "n" if side == "p" else "p"
    own = side_caps(caps, side)
    total = sum(coupling(caps, f"sum_{side}", port) for port in PORTS if port != f"sum_{side}")
    bridge = coupling(caps, "sum_p", "sum_n")
    cp = total - sum(own.values()) + bridge
    bottoms = [f"{part}_{side}" for part in ("cs1", "cs2", "cf")]
    return {
        "sum_vss": coupling(caps, f"sum_{side}", "vss"),
        "cp": cp,
        "beta": own[f"cf_{side}"] / (sum(own.values()) + cp),
        "cf_vss": coupling(caps, f"cf_{side}", "vss"),
        "cf_cross": coupling(caps, f"cf_{side}", f"cs1_{other}"),
        "in_load": sum(coupling(caps, port, "vss") + coupling(caps, port, f"sum_{other}") for port in bottoms),
    }


def side_ratio(side, caps):
    cs1, cs2, cf = (caps[f"{part}_{side}"] for part in ("cs1", "cs2", "cf"))
    for name, value in ((f"cs1_{side}", cs1), (f"cs2_{side}", cs2), (f"cf_{side}", cf)):
        if not value > 0 or math.isnan(value):
            raise BenchError(f"side {side}: {name} reads {value:g} F from sum_{side}, not a positive capacitance")
    return (cs1 + cs2) / cf


def err_pct(ratio):
    return (ratio / NOMINAL - 1) * 100


def worst(errors):
    """The error of larger magnitude, with its sign; the first side on a tie."""
    return max(errors.values(), key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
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
        caps = run(cell_text, ports, Path(args.header).resolve(), folder)
        errors = {}
        for side in ("p", "n"):
            own = side_caps(caps, side)
            ratio = side_ratio(side, own)
            for group, value in own.items():
                print(f"c_{group}_ff = {value * 1e15:.6f}")
            print(f"ratio_{side} = {ratio:.8f}")
            errors[side] = err_pct(ratio)
            print(f"err_{side}_pct = {errors[side]:.6f}")
        print(f"err_pct = {worst(errors):.6f}")
        print(f"bridge_ff = {coupling(caps, 'sum_p', 'sum_n') * 1e15:.6f}")
        for side in ("p", "n"):
            for name, value in parasitics(caps, side).items():
                print(f"{name}_{side} = {value:.6f}" if name == "beta" else f"{name}_{side}_ff = {value * 1e15:.6f}")
        inputs = sum(coupling(caps, f"{part}_p", f"{other}_n") for part in ("cs1", "cs2", "cf") for other in ("cs1", "cs2", "cf"))
        print(f"in_cross_ff = {inputs * 1e15:.6f}")
    except (BenchError, CanardError) as error:
        print(f"ratio bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
