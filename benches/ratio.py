#!/usr/bin/env python3
"""Ratio bench: (Cs1+Cs2)/Cf of each side of cap_array as its summing node sees it.

signoff runs it as a command bench (SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR); by hand:
    python3 benches/ratio.py --netlist build/extracted/cap_array.spice --header H.spice --dir D

One ngspice AC run a side (benches/ratio.sp): the side's summing node is driven with 1 V at
1 MHz, every other port is held at 0 V by a source, and the charge into each bottom-plate
port, Im(I)/(2 pi f), is that group's capacitance to the summing node, with all extracted
coupling and the substrate node included. The stage is radix 2 (Cs = Cs1 + Cs2 = Cf), so
the nominal ratio is 1 whatever the counts drawn. Every cap_cmim instance gets mm_ok=1, the
kit's switch for its MIM mismatch, which only acts where the header loads a _mismatch corner.
Prints err_pct (the figure ratio.err_pct) once: the side whose error is larger in magnitude,
so that a mismatch sample gives one value; err_p_pct, err_n_pct and each group's capacitance
in fF are printed beside it.
Exits non-zero, naming the cause, when anything can't be read or run.
"""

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
    body = re.sub(r"(?im)^(x\S*\s+\S+\s+\S+\s+cap_cmim\b(?:(?!\bmm_ok\s*=).)*)$", r"\1 mm_ok=1", text)
    return body, ports


def run_side(side, cell_text, ports, header, folder):
    """Capacitance in F from each port to sum_<side>, from one ngspice AC run."""
    deck = (HERE / "ratio.sp").read_text()
    deck = deck.replace("{PORTS}", " ".join(ports)).replace("{FREQ}", f"{FREQ:g}")
    sources = "\n".join(f"v{p} {p} 0 dc 0" + (" ac 1" if p == f"sum_{side}" else "") for p in PORTS)
    deck = deck.replace("{SOURCES}", sources)
    deck = deck.replace("{PRINTS}", "\n".join(f"print c_{p}" for p in PORTS if p != f"sum_{side}"))
    deck = deck.replace("{LETS}", "\n".join(f"let c_{p} = imag(i(v{p}))/(2*pi*{FREQ:g})" for p in PORTS if p != f"sum_{side}"))
    (folder / f"ratio_cell.spice").write_text(cell_text)
    deck = deck.replace("{HEADER}", f'.include "{header}"' if header else "").replace("{CELLS}", f'.include "{folder / "ratio_cell.spice"}"')
    path = folder / f"ratio_{side}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"ratio_{side}.log").write_text(log)
    bad = spice.ngspice_errors(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on side {side} ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {folder}/ratio_{side}.log")
    found = {}
    for name, value in re.findall(r"(?m)^c_(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"side {side}: c_{name} = {value} is not a number") from None
    wanted = [p for p in PORTS if p != f"sum_{side}"]
    if missing := [p for p in wanted if p not in found]:
        raise BenchError(f"side {side}: ngspice printed no c_{missing[0]}; see {folder}/ratio_{side}.log")
    return found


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
        errors = {}
        for side in ("p", "n"):
            caps = run_side(side, cell_text, ports, Path(args.header).resolve(), folder)
            ratio = side_ratio(side, caps)
            for part in ("cs1", "cs2", "cf"):
                print(f"c_{part}_{side}_ff = {caps[f'{part}_{side}'] * 1e15:.6f}")
            print(f"ratio_{side} = {ratio:.8f}")
            errors[side] = err_pct(ratio)
            print(f"err_{side}_pct = {errors[side]:.6f}")
        print(f"err_pct = {worst(errors):.6f}")
    except (BenchError, CanardError) as error:
        print(f"ratio bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
