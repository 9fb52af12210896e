#!/usr/bin/env python3
"""Comparator bench: the offset of each comparator of cmp_bank, its trip point less its ideal threshold."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # this tree's canard, also in signoff's patched copies

from canard import CanardError, spice  # noqa: E402
from canard.layout import kit  # noqa: E402

CELL = "cmp_bank"
SHARED = ["clk", "vdd", "vss"]
PINS = ["inp", "inn", "refp", "refn", "out", "outb"]
# threshold (refp - refn) of each comparator in V, and its figure
THRESHOLDS = [0.0, 0.15, -0.15, 0.30, -0.30]
FIGURES = ["vos_zero_mv", "vos_pos_quarter_mv", "vos_neg_quarter_mv", "vos_pos_half_mv", "vos_neg_half_mv"]
VCM = 0.55          # V, input and reference common mode, given by the bench
BRACKET_MV = 100.0  # search from threshold - BRACKET_MV to threshold + BRACKET_MV
RESOLUTION_MV = 0.1
# one conversion at 10 MS/s: reset until 10 ns, evaluation for half the period, then 10 ns of
# reset again, so the decision is read from the latch while it holds
CLOCK = "10n 100p 100p 49.9n 100n"
STOP_NS = 70
TSTEP_NS = 1
# the latch holds the last decision through reset, and its load on the StrongARM's outputs
# depends on it: every trip point is searched with the latches holding low, then high
HELD = (0, 1)
HIGH, LOW = 0.8, 0.2    # of VDD: a clear decision
TIME_OUT_S = 1800


class BenchError(Exception):
    pass


def ports():
    return SHARED + [f"{pin}{k}" for k in range(len(THRESHOLDS)) for pin in PINS]


def steps():
    """Bisection steps after the two ends, until the bracket is RESOLUTION_MV or narrower."""
    return math.ceil(math.log2(2 * BRACKET_MV / RESOLUTION_MV))


def read_cell(netlist):
    """The port order of cmp_bank in the netlist, checked against the bank's ports."""
    found, body, _ = spice.subckt(netlist, CELL)
    if sorted(found) != sorted(ports()) or len(found) != len(ports()):
        missing = sorted(set(ports()) - set(found))
        extra = sorted(set(found) - set(ports()))
        raise BenchError(f"netlist {netlist}: {CELL} has ports {' '.join(found)}; "
                         f"missing {' '.join(missing) or 'none'}, unexpected {' '.join(extra) or 'none'}")
    if not re.search(r"(?im)^[^*\n].*\bsg13_lv_nmos\b", body):
        raise BenchError(f"netlist {netlist}: {CELL} holds no sg13_lv_nmos")
    return found


def supply(given, header):
    """VDD in V: the option or SIGNOFF_VDD, else the header's .param vdd."""
    if given is None:
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
        if not match:
            raise BenchError(f"no supply: give --vdd, set SIGNOFF_VDD or put .param vdd in the header {header}")
        given = match[1]
    try:
        vdd = float(given)
    except ValueError:
        raise BenchError(f"supply {given!r} is not a voltage") from None
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"supply {vdd:g} V lies outside 0.5 to 2 V")
    return vdd


def shifts(given):
    """{comparator: mV} from K=V pairs of --shift-mv."""
    found = {}
    for item in given or []:
        match = re.fullmatch(r"\s*(\d+)\s*=\s*(\S+)\s*", item)
        try:
            k, value = int(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise BenchError(f"--shift-mv {item!r} is not K=mV") from None
        if not 0 <= k < len(THRESHOLDS):
            raise BenchError(f"--shift-mv {item!r}: no comparator {k}")
        found[k] = found.get(k, 0.0) + value
    return found


def sources(shift, vdd):
    """Input and reference sources, the input of comparator k following parameter trial_mv<k>,
    and the latches' state at the start, following parameter held."""
    lines = [".param held=0"]
    for k, threshold in enumerate(THRESHOLDS):
        reference = threshold + shift.get(k, 0.0) * 1e-3
        lines += [f".param trial_mv{k}=0",
                  f"vinp{k} inp{k} 0 dc {{{VCM} + ({threshold} + trial_mv{k}*1e-3)/2}}",
                  f"vinn{k} inn{k} 0 dc {{{VCM} - ({threshold} + trial_mv{k}*1e-3)/2}}",
                  f"vrefp{k} refp{k} 0 dc {VCM + reference / 2:.9g}",
                  f"vrefn{k} refn{k} 0 dc {VCM - reference / 2:.9g}",
                  f".ic v(out{k})={{{vdd:g}*held}} v(outb{k})={{{vdd:g}*(1-held)}}"]
    return lines


def search():
    """Control lines of the searches, all five comparators in lockstep: both ends of every
    bracket, then the bisections, first with the latches holding low, then holding high.

    Every step sets the five trial inputs, re-parses with reset (a seeded sample keeps its
    devices) and clocks the bank once; each comparator's bracket then closes on its own decision.
    The log carries one line a comparator and step: trial <held> <step> <k> <mV> <out> <outb>.
    """
    bank = range(len(THRESHOLDS))

    def step(indent, held):
        lines = [f"alterparam trial_mv{k} = $&t{k}" for k in bank]
        lines += ["reset", f"tran {TSTEP_NS}n {STOP_NS}n", "let last = length(time) - 1", "let step = step + 1"]
        for k in bank:
            lines += [f"let o{k} = v(out{k})[last]", f"let b{k} = v(outb{k})[last]",
                      f'echo "trial {held} $&step {k} $&t{k} $&o{k} $&b{k}"']
        return [indent + line for line in lines]

    lines = []
    for held in HELD:
        lines += [f"alterparam held = {held}", "let step = 0"]
        for end in (-BRACKET_MV, BRACKET_MV):
            lines += [f"let t{k} = {end:g}" for k in bank] + step("", held) + ["destroy all"]
        lines += [f"let lo{k} = {-BRACKET_MV:g}" for k in bank] + [f"let hi{k} = {BRACKET_MV:g}" for k in bank]
        lines.append(f"repeat {steps()}")
        lines += [f"  let t{k} = (lo{k} + hi{k}) / 2" for k in bank]
        lines += step("  ", held)
        for k in bank:
            lines += [f"  if o{k} > b{k}", f"    let hi{k} = t{k}", "  else", f"    let lo{k} = t{k}", "  end"]
        lines += ["  destroy all", "end"]
    return lines


def deck(found, header, netlist, vdd, shift):
    text = (HERE / "offset.sp").read_text()
    for key, value in (("{HEADER}", f'.include "{header}"'), ("{CELLS}", f'.include "{netlist}"'),
                       ("{PORTS}", " ".join(found)), ("{VDD}", f"{vdd:g}"), ("{CLOCK}", CLOCK),
                       ("{SOURCES}", "\n".join(sources(shift, vdd))), ("{SEARCH}", "\n".join(search()))):
        text = text.replace(key, value)
    return text


def run(text, folder):
    path = folder / "offset.sp"
    path.write_text(text)
    log = folder / "offset.log"
    try:
        shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    except OSError as error:
        raise BenchError(f"the kit's .spiceinit: {error.strerror}") from None
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, env=dict(os.environ, PDK=kit.KIT), timeout=TIME_OUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        log.write_text("ngspice did not finish\n")
        raise BenchError(f"ngspice did not finish in {TIME_OUT_S} s on {path}") from None
    text = done.stdout
    log.write_text(text)
    bad = spice.ngspice_errors(text)
    if done.returncode != 0 or bad:
        causes = list(dict.fromkeys(bad))[:3] or [f"exit code {done.returncode}"]
        raise BenchError(f"ngspice failed ({'; '.join(causes)}); see {log}")
    return text


def decision(k, step, trial, out, outb, vdd):
    """1 when out<k> is high and outb<k> low, 0 the other way round; anything else fails."""
    if out > HIGH * vdd and outb < LOW * vdd:
        return 1
    if out < LOW * vdd and outb > HIGH * vdd:
        return 0
    raise BenchError(f"comparator {k} ({FIGURES[k]}) undecided at step {step}, input {trial:+g} mV from "
                     f"its threshold: out{k} = {out:.3f} V, outb{k} = {outb:.3f} V at VDD {vdd:g} V")


def replay(k, held, seen, vdd, where):
    """Trip point of comparator k in mV from its threshold, replaying its search from the log."""
    total = 2 + steps()
    state = "high" if held else "low"
    for step in range(1, total + 1):
        if (held, step, k) not in seen:
            raise BenchError(f"{where} holds no decision of comparator {k} ({FIGURES[k]}) holding {state} "
                             f"at step {step} of {total}")
    ends = []
    for step, end in ((1, -BRACKET_MV), (2, BRACKET_MV)):
        trial, out, outb = seen[held, step, k]
        if abs(trial - end) > 1e-6:
            raise BenchError(f"{where}: comparator {k} starts at {trial} mV, not {end:g} mV")
        ends.append(decision(k, step, trial, out, outb, vdd))
    if ends[0] == ends[1]:
        raise BenchError(f"comparator {k} ({FIGURES[k]}) holding {state} decides {'high' if ends[0] else 'low'} "
                         f"at both ends of its bracket, {-BRACKET_MV:g} and {BRACKET_MV:+g} mV from its threshold: "
                         "the trip point lies outside")
    if ends == [1, 0]:
        raise BenchError(f"comparator {k} ({FIGURES[k]}) holding {state} decides high under its bracket and low "
                         "over it: out and outb are swapped")
    low, high = -BRACKET_MV, BRACKET_MV
    for step in range(3, total + 1):
        trial, out, outb = seen[held, step, k]
        # the session applies its trial values to six digits
        if abs(trial - (low + high) / 2) > 1e-4 * max(1.0, abs(trial)):
            raise BenchError(f"{where}: comparator {k} holding {state} tried {trial} mV at step {step}, "
                             f"not the middle of {low:g} to {high:g} mV")
        if decision(k, step, trial, out, outb, vdd):
            high = trial
        else:
            low = trial
    return (low + high) / 2


def trip_points(log, vdd, where="the log"):
    """{(held, k): trip point in mV from the threshold} of every comparator and held state."""
    seen = {}
    for line in log.split("\n"):
        if not line.startswith("trial "):
            continue
        fields = line.split()
        try:
            if len(fields) != 7:
                raise ValueError
            held, step, k = (int(value) for value in fields[1:4])
            trial, out, outb = (float(value) for value in fields[4:])
        except ValueError:
            raise BenchError(f"unreadable line in {where}: {line.strip()}") from None
        seen[held, step, k] = (trial, out, outb)
    return {(held, k): replay(k, held, seen, vdd, where) for held in HELD for k in range(len(THRESHOLDS))}


def worst(trips):
    """The trip point farther from the threshold, with its sign; the first on a tie."""
    return max(trips, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default: the header's .param vdd)")
    parser.add_argument("--shift-mv", action="append", metavar="K=MV",
                        help="for tests: raise the reference of comparator K by MV (refp up, refn down by half each)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise BenchError("no netlist: give --netlist or run under signoff (SIGNOFF_NETLIST)")
        if not args.header:
            raise BenchError("no model header: give --header or run under signoff (SIGNOFF_HEADER)")
        if not Path(args.header).is_file():
            raise BenchError(f"header {args.header}: no such file")
        found = read_cell(args.netlist)
        vdd = supply(args.vdd, args.header)
        shift = shifts(args.shift_mv)
        folder = Path(args.dir or ".").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        text = deck(found, Path(args.header).resolve(), Path(args.netlist).resolve(), vdd, shift)
        log = run(text, folder)
        trips = trip_points(log, vdd, f"{folder}/offset.log")
        # offset: the trip point less the threshold, positive when the comparator needs more input than
        # its threshold to decide high; the figure is the worse of the two held states
        for k, figure in enumerate(FIGURES):
            print(f"{figure} = {worst([trips[held, k] for held in HELD]):.4f}")
        for k, figure in enumerate(FIGURES):
            name = figure.removesuffix("_mv")
            print(f"{name}_held_low_mv = {trips[0, k]:.4f}")
            print(f"{name}_held_high_mv = {trips[1, k]:.4f}")
    except (BenchError, CanardError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
