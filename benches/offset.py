#!/usr/bin/env python3
"""Comparator bench: the offset of each comparator of cmp_bank, its trip point less its ideal threshold."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))  # this tree's canard, also in signoff's patched copies

from canard import CanardError, spice  # noqa: E402
from canard.layout import kit  # noqa: E402
from canard.ngshared import Session, SessionError  # noqa: E402

CELL = "cmp_bank"
SHARED = ["clk", "vdd", "vss"]
PINS = ["inp", "inn", "refp", "refn", "out", "outb"]
# threshold (refp - refn) of each comparator in V, and its figure
THRESHOLDS = [0.0, 0.15, -0.15, 0.30, -0.30]
FIGURES = ["vos_zero_mv", "vos_pos_quarter_mv", "vos_neg_quarter_mv", "vos_pos_half_mv", "vos_neg_half_mv"]
BANK = range(len(THRESHOLDS))
VCM = 0.55          # V, input and reference common mode, given by the bench
BRACKET_MV = 100.0  # the trip point is searched within this of the threshold
# a final bracket is at most this wide; the step of a bisection of 200 mV in 11 halvings
RESOLUTION_MV = 2 * BRACKET_MV / 2 ** 11
# the held-high search looks this far either side of the held-low trip point
HYSTERESIS_MV = 2.0
# first steps away from a decision while the other side of the trip point is still unknown; each
# further step on that side doubles
STEP_MV = 8.0
HIGH_STEP_MV = 0.5
# a neighbour this far from its trip point decides early enough to leave a comparator's trip point
PARK_MV = 2.0
# one decision: reset until RISE_NS, then evaluation; the bank is read READ_NS after the rising
# edge, still evaluating. At ss_hot the latches regenerate within 2.5 ns of the edge with the input
# 0.05 mV from the trip point.
RISE_NS, EDGE_NS, EVAL_NS, READ_NS = 1.0, 0.1, 5.0, 4.0
STOP_NS = RISE_NS + READ_NS
CLOCK = f"{RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {EVAL_NS - EDGE_NS:g}n 100n"
# without a maximum step ngspice takes STOP_NS/50 in the quiet stretches
TMAX_NS = 1.0
# the transient pauses at these accepted time points, and the bank is read at the first pause at
# which every comparator read has settled, else at STOP_NS; a pause leaves the time steps as they
# were, so the waveforms up to it are those of a full window
CHECKPOINTS = range(40, 400, 3)
# a regenerating latch at a tiny overdrive can stall the step control ("Timestep too small"); such
# a decision is simulated again with this finer maximum step
RETRY_TMAX_NS = 0.05
HIGH, LOW = 0.8, 0.2    # of VDD: a clear output
SPLIT = 0.6             # of VDD: xp and xn this far apart have regenerated
# of VDD: xn - xp within this is still a small signal, taken as proportional to the input less
# the trip point when two decisions are interpolated
LINEAR = 0.25
FLOOR_V = 1e-3          # two waveforms closer than this carry no slope
GRID_NS = 0.005
# a trial aims this many final brackets beside the trip point; a closing trial needs the aim at least
# CLOSE of one inside
LEAN, CLOSE = 0.45, 0.2
CLOCKS = 48             # most decisions one session may take
TIME_OUT_S = 600        # one analysis


class BenchError(Exception):
    pass


def ports():
    return SHARED + [f"{pin}{k}" for k in BANK for pin in PINS]


def name(k):
    return FIGURES[k].removeprefix("vos_").removesuffix("_mv")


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


def sources(shift):
    """Input and reference sources; the search moves the inputs with alter."""
    lines = []
    for k, threshold in enumerate(THRESHOLDS):
        reference = threshold + shift.get(k, 0.0) * 1e-3
        lines += [f"vinp{k} inp{k} 0 dc {VCM + threshold / 2:.9g}",
                  f"vinn{k} inn{k} 0 dc {VCM - threshold / 2:.9g}",
                  f"vrefp{k} refp{k} 0 dc {VCM + reference / 2:.9g}",
                  f"vrefn{k} refn{k} 0 dc {VCM - reference / 2:.9g}"]
    return lines


def holds():
    """Switches that set each latch low (out to vss, outb to vdd) or high in the operating point,
    and the sources that disable each set."""
    lines = []
    for k in BANK:
        lines += [f"vnotlow{k} notlow{k} 0 dc 0", f"vnothigh{k} nothigh{k} 0 dc 1",
                  f"slow{k}a out{k} vss hold notlow{k} held", f"slow{k}b outb{k} vdd hold notlow{k} held",
                  f"shigh{k}a out{k} vdd hold nothigh{k} held", f"shigh{k}b outb{k} vss hold nothigh{k} held"]
    return lines


def deck(found, header, netlist, vdd, shift):
    text = (HERE / "offset.sp").read_text()
    for key, value in (("{HEADER}", f'.include "{header}"'), ("{CELLS}", f'.include "{netlist}"'),
                       ("{PORTS}", " ".join(found)), ("{VDD}", f"{vdd:g}"), ("{CLOCK}", CLOCK),
                       ("{SOURCES}", "\n".join(sources(shift))), ("{HOLDS}", "\n".join(holds()))):
        text = text.replace(key, value)
    return text


class Trial(NamedTuple):
    """One decision: the input in mV from the threshold, whether it decided high, and xn - xp in V
    from the rising edge (times in ns after it)."""
    mv: float
    up: bool
    times: np.ndarray
    swing: np.ndarray


def interpolate(a, b, vdd):
    """The trip point in mV that two decisions point at: at the latest time at which both are
    still small signals, xn - xp is taken as proportional to the input less the trip point.
    None when no such time separates them."""
    if a.mv == b.mv:
        return None
    grid = np.arange(0.0, min(a.times[-1], b.times[-1]), GRID_NS)
    first, second = np.interp(grid, a.times, a.swing), np.interp(grid, b.times, b.swing)
    small = (np.abs(first) <= LINEAR * vdd) & (np.abs(second) <= LINEAR * vdd) & (np.abs(second - first) > FLOOR_V)
    if not small.any():
        return None
    i = np.flatnonzero(small)[-1]
    return a.mv - first[i] * (b.mv - a.mv) / (second[i] - first[i])


class Search:
    """The trip point of one comparator in one held state, as a bracket low to high in mV from
    the threshold. An end is known once a decision was made there (low at low, high at high);
    an unknown end is where the search gives up. The search ends when both ends are known and
    at most RESOLUTION_MV apart.

    Each trial aims just beside the trip point that two nearby decisions point at
    (interpolate), on the side whose end lies farther, or one step from a known end where that
    closes the bracket. Two aimed trials that do not narrow the bracket fourfold are followed by
    a bisection. With aimed False every trial bisects."""

    def __init__(self, what, vdd, low, high, known=(False, False), first=0.0, step=STEP_MV, beyond="", seen=(),
                 aimed=True):
        self.what, self.vdd, self.low, self.high, self.known = what, vdd, low, high, list(known)
        self.first, self.step, self.beyond, self.aimed = first, step, beyond, aimed
        self.trials, self.widths, self.halved = list(seen), [], False

    @property
    def done(self):
        return all(self.known) and self.high - self.low <= RESOLUTION_MV * (1 + 1e-9)

    def add(self, trial):
        if not self.low <= trial.mv <= self.high:
            raise BenchError(f"{self.what}: trial at {trial.mv:+.6g} mV lies outside its bracket "
                             f"{self.low:+.6g} to {self.high:+.6g} mV")
        self.trials.append(trial)
        if trial.up:
            if trial.mv == self.low:
                raise BenchError(f"{self.what} decides high at {trial.mv:+.4f} mV from its threshold, the lower end "
                                 f"of its search: {self.beyond}")
            self.high, self.known[1] = trial.mv, True
        else:
            if trial.mv == self.high:
                raise BenchError(f"{self.what} decides low at {trial.mv:+.4f} mV from its threshold, the upper end "
                                 f"of its search: {self.beyond}")
            self.low, self.known[0] = trial.mv, True
        self.widths.append(self.high - self.low if all(self.known) else None)

    def next(self):
        if self.first is not None:
            first, self.first = self.first, None
            return min(max(first, self.low), self.high)
        if not self.aimed:
            return self._halve()
        aim = self._aim()
        if all(self.known):
            return self._inside(aim)
        # one end known: one step beyond it closes the bracket where the aim lies within that
        # step; otherwise beyond the aim by a quarter of its distance from the known end, so that
        # a rough aim still crosses, and at least the first step
        sign = 1 if self.known[0] else -1
        end = self.low if self.known[0] else self.high
        if aim is None:
            side = sum(1 for trial in self.trials if trial.up == self.known[1])
            trial = end + sign * self.step * 2 ** (side - 1)
        elif sign * (aim - end) < (1 - CLOSE) * RESOLUTION_MV:
            trial = end + sign * RESOLUTION_MV
        else:
            trial = aim + sign * (0.25 * abs(aim - end) + LEAN * RESOLUTION_MV)
            trial = end + sign * max(sign * (trial - end), RESOLUTION_MV)
        return min(max(trial, self.low), self.high)

    def _aim(self):
        """The trip point that the best pair of the four decisions nearest the bracket's middle
        (the known end, while the other is unknown) points at, or None. A pair is as good as its
        farther member is near its own aim: a far decision leaves only an early time at which both
        are small signals."""
        if all(self.known):
            centre = (self.low + self.high) / 2
        else:
            centre = self.low if self.known[0] else self.high
        nearest = sorted(self.trials, key=lambda trial: abs(trial.mv - centre))[:4]
        best, spread = None, None
        for i, a in enumerate(nearest):
            for b in nearest[i + 1:]:
                aim = interpolate(a, b, self.vdd)
                if aim is not None and (spread is None or max(abs(a.mv - aim), abs(b.mv - aim)) < spread):
                    best, spread = aim, max(abs(a.mv - aim), abs(b.mv - aim))
        # an aim past a known end says that the trip point lies next to it
        return None if best is None else min(max(best, self.low), self.high)

    def _inside(self, aim):
        width, step = self.high - self.low, RESOLUTION_MV
        # two aimed decisions that did not narrow the bracket fourfold hand over to one bisection
        slow = (len(self.widths) >= 3 and None not in self.widths[-3:] and self.widths[-1] > 0.25 * self.widths[-3]
                and not self.halved)
        self.halved = False
        if width <= 2 * step:
            # either decision closes the bracket; the end of that range farther from the aim
            # keeps the overdrive off zero
            aim = (self.low + self.high) / 2 if aim is None else aim
            near, far = self.high - step, self.low + step
            return near if abs(near - aim) >= abs(far - aim) else far
        if aim is None or slow:
            self.halved = True
            return (self.low + self.high) / 2
        # one step from a known end closes the bracket when the trip point lies within it
        if aim < self.low + (1 - CLOSE) * step:
            return self.low + step
        if aim > self.high - (1 - CLOSE) * step:
            return self.high - step
        lean = LEAN * step if self.high - aim > aim - self.low else -LEAN * step
        return min(max(aim + lean, self.low + 0.05 * step), self.high - 0.05 * step)

    def _halve(self):
        """Plain bisection of the bracket as if both ends were known; an end still unknown is
        clocked once the bracket is narrow enough."""
        if self.high - self.low > RESOLUTION_MV * (1 + 1e-9):
            return (self.low + self.high) / 2
        return self.high if self.known[0] else self.low

    @property
    def trip(self):
        return (self.low + self.high) / 2


class Comparator:
    """The measurement of one comparator: its trip point holding low, then holding high.

    The held-low search brackets the trip point. The held-high check then clocks the comparator,
    holding high, at the bracket's end away from the threshold: where it decides as holding low
    did, the held-high trip point lies no farther out and the held-low bracket holds the worse of
    the two. Where it decides otherwise, the held-high trip point is searched outwards, at most
    HYSTERESIS_MV from the held-low one. A held-high trip point on the threshold's side makes
    the figure worse only past the threshold by more than the held-low one lies before it, a
    hysteresis of more than twice HYSTERESIS_MV once that lies HYSTERESIS_MV out. Within
    HYSTERESIS_MV of the threshold both ends are clocked and either side is searched. Decisions
    against the held-low bracket at both ends are noise within one bracket, and nothing more is
    searched."""

    def __init__(self, k, vdd, aimed=True):
        self.k, self.vdd, self.aimed = k, vdd, aimed
        self.low = Search(what(k, False), vdd, -BRACKET_MV, BRACKET_MV, aimed=aimed,
                          beyond=f"the trip point lies more than {BRACKET_MV:g} mV from the threshold")
        self.high, self.probes, self.checked, self.noise = None, [], False, False

    @property
    def done(self):
        return self.low.done and self.checked and (self.high is None or self.high.done)

    def _ends(self):
        if self.low.low >= HYSTERESIS_MV:
            return [self.low.high]
        if self.low.high <= -HYSTERESIS_MV:
            return [self.low.low]
        return [self.low.low, self.low.high]

    def next(self):
        """(held high, trial in mV) of the next decision."""
        if not self.low.done:
            return False, self.low.next()
        if not self.checked:
            return True, self._ends()[len(self.probes)]
        return True, self.high.next()

    def add(self, trial):
        if not self.low.done:
            self.low.add(trial)
        elif not self.checked:
            self.probes.append(trial)
            if len(self.probes) == len(self._ends()):
                self.high, self.checked = self._searched(), True
        else:
            self.high.add(trial)

    def _searched(self):
        """The held-high search that the probes call for, or None."""
        under = [trial for trial in self.probes if trial.mv == self.low.low and trial.up]
        over = [trial for trial in self.probes if trial.mv == self.low.high and not trial.up]
        if under and over:
            self.noise = True
            return None
        beyond = f"its hysteresis exceeds {HYSTERESIS_MV:g} mV"
        if under:
            return Search(what(self.k, True), self.vdd, self.low.trip - HYSTERESIS_MV, self.low.low, (False, True),
                          self.low.low - RESOLUTION_MV, HIGH_STEP_MV, beyond, self.probes, self.aimed)
        if over:
            return Search(what(self.k, True), self.vdd, self.low.high, self.low.trip + HYSTERESIS_MV, (True, False),
                          self.low.high + RESOLUTION_MV, HIGH_STEP_MV, beyond, self.probes, self.aimed)
        return None

    def lines(self):
        """The comparator's figure, then its held-low trip point and what holding high showed."""
        low, name_ = self.low, name(self.k)
        if self.high is None:
            lines = [f"{FIGURES[self.k]} = {low.trip:.4f}", f"vos_{name_}_held_low_mv = {low.trip:.4f}",
                     f"hysteresis_{name_}_{'outward_' if len(self.probes) == 1 else ''}below_mv = "
                     f"{low.high - low.low:.4f}"]
            return lines + ([f"probe_against_both_ends_{name_} = 1"] if self.noise else [])
        return [f"{FIGURES[self.k]} = {worst([low.trip, self.high.trip]):.4f}", f"vos_{name_}_held_low_mv = {low.trip:.4f}",
                f"vos_{name_}_held_high_mv = {self.high.trip:.4f}", f"hysteresis_{name_}_mv = {low.trip - self.high.trip:.4f}"]


class Bank:
    """The bank in one ngspice session: each clock sets every comparator's input and held state,
    runs one decision and reads it. Every decision is written to the trials log."""

    def __init__(self, session, vdd, log):
        self.session, self.vdd, self.log = session, vdd, log
        self.count, self.stalled, self.held = 0, 0, {k: False for k in BANK}
        self.session.command("save " + " ".join(f"out{k} outb{k} xdut.xp_{k} xdut.xn_{k}" for k in BANK))
        for point in CHECKPOINTS:
            self.session.command(f"stop after {point}")

    def clock(self, wanted, parked=None):
        """{k: (held high, mV)} -> {k: Trial}; the parked comparators are set alike and not read."""
        self.count += 1
        for k, (held, mv) in {**(parked or {}), **wanted}.items():
            if held != self.held[k]:
                self.session.command(f"alter @vnotlow{k}[dc] = {1 if held else 0}")
                self.session.command(f"alter @vnothigh{k}[dc] = {0 if held else 1}")
                self.held[k] = held
            difference = THRESHOLDS[k] + float(mv) * 1e-3
            self.session.command(f"alter @vinp{k}[dc] = {VCM + difference / 2!r}")
            self.session.command(f"alter @vinn{k}[dc] = {VCM - difference / 2!r}")
        try:
            self._run(TMAX_NS, wanted)
        except SessionError as error:
            if not any("timestep too small" in line.lower() for line in error.output):
                raise
            self.stalled += 1
            self.session.command("destroy all")
            self._run(RETRY_TMAX_NS, wanted)
        time = self.session.vector("time") * 1e9
        after = time >= RISE_NS
        found = {}
        for k, (held, mv) in wanted.items():
            out, outb = self.session.vector(f"out{k}"), self.session.vector(f"outb{k}")
            xp, xn = self.session.vector(f"xdut.xp_{k}"), self.session.vector(f"xdut.xn_{k}")
            self.log.write(f"trial {self.count} {k} held {'high' if held else 'low'} {float(mv):.6f} mV: out {out[-1]:.4f} "
                           f"outb {outb[-1]:.4f} xp {xp[-1]:.4f} xn {xn[-1]:.4f}\n")
            up = decision(k, mv, held, out[-1], outb[-1], xp[-1], xn[-1], self.vdd)
            found[k] = Trial(float(mv), up, time[after] - RISE_NS, (xn - xp)[after])
        self.session.command("destroy all")
        return found

    def _run(self, tmax, wanted):
        """One decision's transient, resumed at each pause until every comparator read has settled
        or the window has ended."""
        self.session.command(f"tran {EDGE_NS:g}n {STOP_NS:g}n 0 {tmax:g}n")
        while self.session.vector("time")[-1] < STOP_NS * 1e-9 * (1 - 1e-6) and not all(map(self._settled, wanted)):
            self.session.command("resume")

    def _settled(self, k):
        last = [self.session.vector(name)[-1] for name in (f"out{k}", f"outb{k}", f"xdut.xp_{k}", f"xdut.xn_{k}")]
        return settled(*last, self.vdd)


def settled(out, outb, xp, xn, vdd):
    """Whether a latch has regenerated: its outputs at clear levels, xp and xn apart, and the two
    in agreement."""
    high = out > HIGH * vdd and outb < LOW * vdd
    low = out < LOW * vdd and outb > HIGH * vdd
    return (high or low) and abs(xn - xp) >= SPLIT * vdd and high == (xn > xp)


def decision(k, mv, held, out, outb, xp, xn, vdd):
    """True when comparator k decided high (out high, outb low, xp fallen under xn), False the
    other way round. An output between the levels, xp and xn not yet apart, or outputs that
    disagree with xp and xn fail: a latch still regenerating must not read as its held state."""
    state = f"holding {'high' if held else 'low'}"
    where = (f"comparator {k} ({FIGURES[k]}) {state}, input {mv:+.6g} mV from its threshold: out{k} = {out:.3f} V, "
             f"outb{k} = {outb:.3f} V, xp = {xp:.3f} V, xn = {xn:.3f} V at VDD {vdd:g} V")
    high = out > HIGH * vdd and outb < LOW * vdd
    low = out < LOW * vdd and outb > HIGH * vdd
    if not (high or low) or abs(xn - xp) < SPLIT * vdd:
        raise BenchError(f"undecided {where}, {READ_NS:g} ns after the clock edge")
    if high != (xn > xp):
        raise BenchError(f"outputs against the latch: {where}")
    return high


def what(k, held):
    return f"comparator {k} ({FIGURES[k]}) holding {'high' if held else 'low'}"


def measure(bank, aimed=True, only=None):
    """The comparators, measured: each takes its next decision in every clock of the bank until
    all are done. A comparator that is done, or not measured (only), is parked PARK_MV above its
    trip point or BRACKET_MV above its threshold, where it decides early: a neighbour regenerating
    slowly beside a comparator near its own trip point moves that one's trip point."""
    comparators = {k: Comparator(k, bank.vdd, aimed) for k in (BANK if only is None else [only])}
    while wanted := {k: c.next() for k, c in comparators.items() if not c.done}:
        if bank.count >= CLOCKS:
            raise BenchError(f"the searches have not closed after {CLOCKS} decisions: "
                             + ", ".join(f"comparator {k} still searching" for k in wanted))
        parked = {k: (False, comparators[k].low.trip + PARK_MV if k in comparators else BRACKET_MV)
                  for k in BANK if k not in wanted}
        for k, trial in bank.clock(wanted, parked).items():
            comparators[k].add(trial)
    return list(comparators.values())


def worst(trips):
    """The trip point farther from the threshold, with its sign; the first on a tie."""
    return max(trips, key=abs)


def report(comparators, count, stalled):
    """The lines the bench prints: every figure, then each comparator's held states."""
    lines = [comparator.lines()[0] for comparator in comparators]
    for comparator in comparators:
        lines += comparator.lines()[1:]
    return lines + [f"decisions = {count}", f"stalled_decisions = {stalled}"]


def run(text, folder, vdd, aimed=True, only=None):
    """Writes the deck, loads it and measures the bank: the report's lines."""
    path = folder / "offset.sp"
    path.write_text(text)
    try:
        shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    except OSError as error:
        raise BenchError(f"the kit's .spiceinit: {error.strerror}") from None
    os.environ["PDK"] = kit.KIT
    session = Session(path, folder / "offset.log", TIME_OUT_S)
    try:
        with open(folder / "trials.log", "w") as log:
            bank = Bank(session, vdd, log)
            return report(measure(bank, aimed, only), bank.count, bank.stalled)
    finally:
        session.write_log()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V (default: the header's .param vdd)")
    parser.add_argument("--shift-mv", action="append", metavar="K=MV",
                        help="for tests: raise the reference of comparator K by MV (refp up, refn down by half each)")
    parser.add_argument("--bisect", action="store_true",
                        help="for tests: plain bisection over the whole bracket in place of the aimed search")
    parser.add_argument("--only", type=int, choices=list(BANK), metavar="K",
                        help="for tests: measure comparator K alone, the others parked")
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
        # offset: the trip point less the threshold, positive when the comparator needs more input than
        # its threshold to decide high; with hysteresis, the worse of the two held states
        lines = run(deck(found, Path(args.header).resolve(), Path(args.netlist).resolve(), vdd, shift), folder, vdd,
                    not args.bisect, args.only)
    except (BenchError, CanardError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
