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
BANK = range(len(THRESHOLDS))
VCM = 0.55          # V, input and reference common mode, given by the bench
BRACKET_MV = 100.0  # search from threshold - BRACKET_MV to threshold + BRACKET_MV
RESOLUTION_MV = 0.1
# the held-high search looks this far either side of the held-low trip point
HYSTERESIS_MV = 2.0
# one decision: reset until RISE_NS, evaluation for EVAL_NS, read READ_NS into the next reset
# while the latch holds; at ss_hot the outputs settle within 1.2 ns of the rising edge, even
# with the input a hair from the trip point
RISE_NS, EDGE_NS, EVAL_NS, READ_NS = 1.0, 0.1, 5.0, 2.0
STOP_NS = RISE_NS + EVAL_NS + EDGE_NS + READ_NS
CLOCK = f"{RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {EVAL_NS - EDGE_NS:g}n 100n"
# without a maximum step ngspice takes STOP_NS/50 in the quiet stretches
TMAX_NS = 1.0
# a regenerating latch at a tiny overdrive can stall the step control ("Timestep too small") on a
# few samples; such a session is run again whole with this finer maximum step
RETRY_TMAX_NS = 0.05
HIGH, LOW = 0.8, 0.2    # of VDD: a clear decision
TIME_OUT_S = 1800


class BenchError(Exception):
    pass


def ports():
    return SHARED + [f"{pin}{k}" for k in BANK for pin in PINS]


def name(k):
    return FIGURES[k].removeprefix("vos_").removesuffix("_mv")


def steps(width=2 * BRACKET_MV):
    """Bisection steps that narrow a bracket of the given width to RESOLUTION_MV or less."""
    return math.ceil(math.log2(width / RESOLUTION_MV))


def resolution():
    """Width in mV of the held-low search's last bracket."""
    return 2 * BRACKET_MV / 2 ** steps()


def narrow_steps():
    """Bisection steps of the held-high search's wide bracket, which runs from the held-low
    search's last bracket and the next one to HYSTERESIS_MV from the held-low trip point."""
    return steps(HYSTERESIS_MV - 1.5 * resolution())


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
    """Input and reference sources, and the latches' state at the start following parameter held.
    The search sets the inputs with alter."""
    lines = [".param held=0"]
    for k, threshold in enumerate(THRESHOLDS):
        reference = threshold + shift.get(k, 0.0) * 1e-3
        lines += [f"vinp{k} inp{k} 0 dc {VCM + threshold / 2:.9g}",
                  f"vinn{k} inn{k} 0 dc {VCM - threshold / 2:.9g}",
                  f"vrefp{k} refp{k} 0 dc {VCM + reference / 2:.9g}",
                  f"vrefn{k} refn{k} 0 dc {VCM - reference / 2:.9g}",
                  f".ic v(out{k})={{{vdd:g}*held}} v(outb{k})={{{vdd:g}*(1-held)}}"]
    return lines



def clocked(search, indent=""):
    """Control lines of one decision of the bank: the inputs set to trials t0..t4 (mV from each
    threshold), one clock, and a log line a comparator: trial <search> <step> <k> <mV> <out> <outb>.
    alter sets the sources in place and at full precision, without re-parsing the deck."""
    lines = []
    for k in BANK:
        lines += [f"alter @vinp{k}[dc] = {VCM} + ({THRESHOLDS[k]} + t{k}*1e-3)/2",
                  f"alter @vinn{k}[dc] = {VCM} - ({THRESHOLDS[k]} + t{k}*1e-3)/2"]
    lines += [f"tran {EDGE_NS:g}n {STOP_NS:g}n 0 {TMAX_NS:g}n", "let last = length(time) - 1", "let step = step + 1"]
    for k in BANK:
        lines += [f"let o{k} = v(out{k})[last]", f"let b{k} = v(outb{k})[last]",
                  f'echo "trial {search} $&step {k} $&t{k} $&o{k} $&b{k}"']
    lines.append("destroy all")
    return [indent + line for line in lines]


def bisection(search, count, indent=""):
    """Control lines that halve every comparator's bracket lo<k> to hi<k> count times."""
    lines = [f"repeat {count}"] + [f"  let t{k} = (lo{k} + hi{k}) / 2" for k in BANK] + clocked(search, "  ")
    for k in BANK:
        lines += [f"  if o{k} gt b{k}", f"    let hi{k} = t{k}", "  else", f"    let lo{k} = t{k}", "  end"]
    return [indent + line for line in lines + ["end"]]


def search():
    """Control lines of the searches, all five comparators in lockstep.

    The held-low search bisects the whole bracket; both ends are clocked only when some
    comparator's last bracket still touches one. The probe then clocks each comparator, its latch
    holding high, at both ends of its last bracket. Where one decides otherwise there (up<k> or
    down<k>), the held-high search runs. A seeded sample keeps its devices through the one reset.
    """
    # vectors made before the first analysis live in the constant plot, and destroy all spares them
    lines = [f"let {vector} = 0" for vector in ["step", "last", "edge", "moved", "wide"] + [
        f"{stem}{k}" for k in BANK for stem in ("t", "lo", "hi", "o", "b", "up", "down", "n", "c")]]
    lines += [f"let lo{k} = {-BRACKET_MV:g}" for k in BANK] + [f"let hi{k} = {BRACKET_MV:g}" for k in BANK]
    lines += bisection("low", steps())
    lines.append("let edge = " + " | ".join(f"(lo{k} eq {-BRACKET_MV:g}) | (hi{k} eq {BRACKET_MV:g})" for k in BANK))
    lines += ["if edge", "  let step = 0"]
    for end in (-BRACKET_MV, BRACKET_MV):
        lines += [f"  let t{k} = {end:g}" for k in BANK] + clocked("ends", "  ")
    lines.append("end")

    lines += ["alterparam held = 1", "reset", "let step = 0"]
    lines += [f"let t{k} = lo{k}" for k in BANK] + clocked("probe") + [f"let up{k} = o{k} gt b{k}" for k in BANK]
    lines += [f"let t{k} = hi{k}" for k in BANK] + clocked("probe") + [f"let down{k} = o{k} lt b{k}" for k in BANK]
    # high at lo<k> and low at hi<k> as well is noise within one bracket: no held-high search
    for k in BANK:
        lines += [f"let n{k} = up{k} * down{k}", f"let up{k} = up{k} * (1 - n{k})", f"let down{k} = down{k} * (1 - n{k})"]
    lines.append("let moved = " + " | ".join(f"up{k} | down{k}" for k in BANK))

    # a comparator that decided high at lo<k> searches below it, any other above hi<k>: first in
    # the next bracket of the held-low grid, then, where one disagrees there too, out to
    # HYSTERESIS_MV from its held-low trip point c<k>, far end first
    lines += ["if moved", "  let step = 0"]
    for k in BANK:
        lines += [f"  let c{k} = (lo{k} + hi{k}) / 2", f"  if up{k}", f"    let t{k} = lo{k} - {resolution()!r}",
                  "  else", f"    let t{k} = hi{k} + {resolution()!r}", "  end"]
    lines += clocked("high", "  ")
    lines.append("  let wide = " + " | ".join(f"(up{k} & (o{k} gt b{k})) | (down{k} & (o{k} lt b{k}))" for k in BANK))
    lines.append("  if wide")
    for k in BANK:
        lines += [f"    if up{k}", f"      let hi{k} = t{k}", f"      let t{k} = c{k} - {HYSTERESIS_MV:g}",
                  "    else", f"      let lo{k} = t{k}", f"      let t{k} = c{k} + {HYSTERESIS_MV:g}", "    end"]
    lines += clocked("high", "    ")
    for k in BANK:
        lines += [f"    if up{k}", f"      let lo{k} = t{k}", "    else", f"      let hi{k} = t{k}", "    end"]
    lines += bisection("high", narrow_steps(), "    ") + ["  end", "end"]
    return lines


def deck(found, header, netlist, vdd, shift, tmax_ns=TMAX_NS):
    text = (HERE / "offset.sp").read_text()
    steps = "\n".join(search()).replace(f"tran {EDGE_NS:g}n {STOP_NS:g}n 0 {TMAX_NS:g}n", f"tran {EDGE_NS:g}n {STOP_NS:g}n 0 {tmax_ns:g}n")
    for key, value in (("{HEADER}", f'.include "{header}"'), ("{CELLS}", f'.include "{netlist}"'),
                       ("{PORTS}", " ".join(found)), ("{VDD}", f"{vdd:g}"), ("{CLOCK}", CLOCK),
                       ("{SOURCES}", "\n".join(sources(shift, vdd))), ("{SEARCH}", steps)):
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


def decision(k, state, step, trial, out, outb, vdd):
    """1 when out<k> is high and outb<k> low, 0 the other way round; anything else fails."""
    if out > HIGH * vdd and outb < LOW * vdd:
        return 1
    if out < LOW * vdd and outb > HIGH * vdd:
        return 0
    raise BenchError(f"comparator {k} ({FIGURES[k]}) undecided {state} at step {step}, input {trial:+g} mV from "
                     f"its threshold: out{k} = {out:.3f} V, outb{k} = {outb:.3f} V at VDD {vdd:g} V")


class Log:
    """The decisions of one session, {(search, step, k): (trial, out, outb)}, read back in the
    order the session made them."""

    STATES = {"low": "holding low", "ends": "holding low (ends)", "probe": "holding high (probe)",
              "high": "holding high"}

    def __init__(self, text, vdd, where):
        self.vdd, self.where, self.seen = vdd, where, {}
        for line in text.split("\n"):
            if not line.startswith("trial "):
                continue
            fields = line.split()
            try:
                if len(fields) != 7 or fields[1] not in self.STATES:
                    raise ValueError
                step, k = int(fields[2]), int(fields[3])
                trial, out, outb = (float(value) for value in fields[4:])
            except ValueError:
                raise BenchError(f"unreadable line in {where}: {line.strip()}") from None
            if (fields[1], step, k) in self.seen:
                raise BenchError(f"{where} holds step {step} of comparator {k} {self.STATES[fields[1]]} twice")
            self.seen[fields[1], step, k] = (trial, out, outb)

    def decides(self, search, step, k, expected):
        """The decision of comparator k at one step, which must have tried the expected input.
        The session logs its trials to six digits; it applied them exactly."""
        if (search, step, k) not in self.seen:
            raise BenchError(f"{self.where} holds no decision of comparator {k} ({FIGURES[k]}) "
                             f"{self.STATES[search]} at step {step}")
        trial, out, outb = self.seen[search, step, k]
        if abs(trial - expected) > 1e-5 * max(1.0, abs(expected)):
            raise BenchError(f"{self.where}: comparator {k} {self.STATES[search]} tried {trial} mV at step {step}, "
                             f"not {expected:.6g} mV")
        return decision(k, self.STATES[search], step, trial, out, outb, self.vdd)


def held_low(log, k):
    """The last bracket (mV from the threshold) of comparator k's held-low search."""
    low, high = -BRACKET_MV, BRACKET_MV
    for step in range(1, 1 + steps()):
        middle = (low + high) / 2
        if log.decides("low", step, k, middle):
            high = middle
        else:
            low = middle
    if low == -BRACKET_MV or high == BRACKET_MV:
        ends = [log.decides("ends", step, k, end) for step, end in ((1, -BRACKET_MV), (2, BRACKET_MV))]
        if ends[0] == ends[1]:
            raise BenchError(f"comparator {k} ({FIGURES[k]}) holding low decides {'high' if ends[0] else 'low'} "
                             f"at both ends of its bracket, {-BRACKET_MV:g} and {BRACKET_MV:+g} mV from its "
                             "threshold: the trip point lies outside")
        if ends == [1, 0]:
            raise BenchError(f"comparator {k} ({FIGURES[k]}) holding low decides high under its bracket and low "
                             "over it: out and outb are swapped")
    return low, high


def held_high(log, k, low, high):
    """The last bracket of comparator k's held-high search (None when the probe at both ends of
    its held-low bracket decides as holding low did, or against it at both, which is noise within
    one bracket), whether it went past the next bracket, and whether the probe was against it at both."""
    up = log.decides("probe", 1, k, low) == 1
    down = log.decides("probe", 2, k, high) == 0
    if up and down:
        return None, False, True
    if not (up or down):
        return None, False, False
    middle = (low + high) / 2
    if up:
        near, far = low - resolution(), middle - HYSTERESIS_MV
    else:
        near, far = high + resolution(), middle + HYSTERESIS_MV
    if log.decides("high", 1, k, near) != up:
        return (near, low) if up else (high, near), False, False
    if log.decides("high", 2, k, far) == up:
        raise BenchError(f"comparator {k} ({FIGURES[k]}) holding high decides {'high' if up else 'low'} at "
                         f"{far:+.4f} mV from its threshold, {HYSTERESIS_MV:g} mV {'under' if up else 'over'} its "
                         f"held-low trip point: its hysteresis exceeds {HYSTERESIS_MV:g} mV")
    low, high = (far, near) if up else (near, far)
    for step in range(3, 3 + narrow_steps()):
        middle = (low + high) / 2
        if log.decides("high", step, k, middle):
            high = middle
        else:
            low = middle
    return (low, high), True, False


def trip_points(text, vdd, where="the log"):
    """{k: (held-low trip point, held-high trip point or None, probe against both ends)} in mV from
    the threshold. The held-high trip point is None when it lies in the held-low search's last
    bracket, or when the probe decided against holding low at both of its ends."""
    log = Log(text, vdd, where)
    found, edge, moved, wide = {}, False, False, False
    for k in BANK:
        low, high = held_low(log, k)
        bracket, widened, inverted = held_high(log, k, low, high)
        found[k] = ((low + high) / 2, None if bracket is None else sum(bracket) / 2, inverted)
        edge |= low == -BRACKET_MV or high == BRACKET_MV
        moved |= bracket is not None
        wide |= widened
    for search, first, needed in (("ends", 1, edge), ("high", 1, moved), ("high", 2, wide)):
        if not needed and any(key[0] == search and key[1] >= first for key in log.seen):
            raise BenchError(f"{where} holds decisions {log.STATES[search]} from step {first} on, "
                             "which no comparator called for")
    return found


def worst(trips):
    """The trip point farther from the threshold, with its sign; the first on a tie."""
    return max(trips, key=abs)


def report(trips):
    """The lines the bench prints: every figure, then each comparator's hysteresis."""
    lines = []
    for k, figure in enumerate(FIGURES):
        low, high, _ = trips[k]
        lines.append(f"{figure} = {low if high is None else worst([low, high]):.4f}")
    for k in BANK:
        low, high, inverted = trips[k]
        if high is None:
            lines.append(f"hysteresis_{name(k)}_below_mv = {resolution():.4f}")
            if inverted:
                lines.append(f"probe_against_both_ends_{name(k)} = 1")
        else:
            lines += [f"vos_{name(k)}_held_low_mv = {low:.4f}", f"vos_{name(k)}_held_high_mv = {high:.4f}",
                      f"hysteresis_{name(k)}_mv = {low - high:.4f}"]
    return lines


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
        stalled = 0
        try:
            log = run(text, folder)
        except BenchError:
            first = folder / "offset.log"
            if not first.is_file() or "Timestep too small" not in first.read_text():
                raise
            # the first session's log stays beside the second's; the figure below says it happened
            first.replace(folder / "offset_first.log")
            stalled = 1
            log = run(deck(found, Path(args.header).resolve(), Path(args.netlist).resolve(), vdd, shift, RETRY_TMAX_NS), folder)
        # offset: the trip point less the threshold, positive when the comparator needs more input than
        # its threshold to decide high; with hysteresis, the worse of the two held states
        lines = report(trip_points(log, vdd, f"{folder}/offset.log")) + [f"stalled_first_session = {stalled}"]
    except (BenchError, CanardError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
