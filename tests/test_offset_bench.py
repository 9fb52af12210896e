import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from canard import netlist, params
from conftest import CASES, ROOT, need_tools, pdk_root

BENCH = ROOT / "benches" / "offset.py"
SIZING = CASES / "comparator" / "sizing_provisional.json"
FIGURES = ["vos_zero_mv", "vos_pos_quarter_mv", "vos_neg_quarter_mv", "vos_pos_half_mv", "vos_neg_half_mv"]
NAMES = [figure.removeprefix("vos_").removesuffix("_mv") for figure in FIGURES]
STEP = 200 / 2 ** 11

sys.path.insert(0, str(BENCH.parent))
import offset  # noqa: E402


def header(folder, seed, corner="tt"):
    """The MOS part of a mismatch header as signoff writes it, at tt, ss_hot or ff_cold."""
    process, temp, vdd = {"tt": ("tt", 27, 1.2), "ss_hot": ("ss", 125, 1.08), "ff_cold": ("ff", -40, 1.32)}[corner]
    path = folder / f"header_{corner}_{seed}.spice"
    path.write_text(f"* {corner}\n.lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib "
                    f"mos_{process}_mismatch\n.option seed={seed} \n.temp {temp}\n.param vdd={vdd}\n")
    return path


def plain_header(folder):
    # the refusals stop before a simulation, so their header needs no kit
    path = folder / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.2\n")
    return path


def schematic(folder):
    path = folder / "cmp_bank.spice"
    path.write_text(netlist.cmp_bank(params.comparator(SIZING)))
    return path


def run(netlist_path, header_path, folder, *options):
    folder.mkdir(parents=True, exist_ok=True)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(netlist_path), "--header", str(header_path),
                           "--dir", str(folder), *options], capture_output=True, text=True, env=env)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, values


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """The schematic bank at tt, mismatch sample of seed 3, and its figures."""
    need_tools("ngspice")
    folder = tmp_path_factory.mktemp("sample")
    spice = schematic(folder)
    done, values = run(spice, header(folder, 3), folder / "run")
    assert done.returncode == 0, done.stderr
    return spice, done.stdout, values


# a synthetic bank: each comparator regenerates as vdd tanh(G (x - T) e^(t/TAU)), T its trip point
# in the held state of the decision


TIMES = np.arange(0.0, offset.READ_NS + 1e-9, 0.01)


class Model:
    """Trip points in mV of each comparator holding low and holding high, and the decisions
    the search asked for. noise lists comparators whose decisions at the probe go against their
    held-low bracket at both ends."""

    def __init__(self, low, high=None, gain=1e-6, tau=0.15, noise=(), bend=0.0):
        self.low, self.high = list(low), list(high or low)
        self.gain, self.tau, self.noise, self.bend = gain, tau, set(noise), bend
        self.count, self.asked = 0, []

    def clock(self, wanted, parked=None):
        self.count += 1
        self.asked.append(dict(wanted))
        found = {}
        for k, (held, mv) in wanted.items():
            trip = self.high[k] if held else self.low[k]
            # bend skews the small-signal waveform so that an interpolation aims off the trip point
            swing = 1.2 * np.tanh(self.gain * (mv - trip + self.bend * abs(mv - trip)) * np.exp(TIMES / self.tau) / 1.2)
            up = mv > trip
            if held and k in self.noise:
                up = not up
            found[k] = offset.Trial(mv, up, TIMES, swing)
        return found

    vdd = 1.2


def measured(model, **options):
    comparators = offset.measure(model, **options)
    return {c.k: c for c in comparators}


TRIPS = [3.3, -12.34, 45.6, -0.07, 99.0]


def test_search_brackets_known_trip_points():
    model = Model(TRIPS)
    found = measured(model)
    for k, trip in enumerate(TRIPS):
        search = found[k].low
        assert search.low < trip <= search.high and search.high - search.low <= STEP * (1 + 1e-9), k
        assert found[k].high is None
    lines = offset.report(found.values(), model.count, 0)
    assert lines[:5] == [f"{figure} = {found[k].low.trip:.4f}" for k, figure in enumerate(FIGURES)]
    assert lines[-2:] == [f"decisions = {model.count}", "stalled_decisions = 0"]


def test_aimed_search_takes_fewer_decisions_than_bisection():
    aimed, halved = Model(TRIPS), Model(TRIPS)
    measured(aimed)
    by_halves = measured(halved, aimed=False)
    assert aimed.count < halved.count
    assert halved.count >= math.ceil(math.log2(200 / STEP))
    for k, trip in enumerate(TRIPS):
        assert by_halves[k].low.low < trip <= by_halves[k].low.high


def test_misleading_waveforms_still_close_by_bisection():
    """Waveforms bent so that every interpolation aims off the trip point: the bracket still
    closes, by the bisections that follow aimed decisions which did not narrow it enough."""
    model = Model(TRIPS, bend=0.9)
    found = measured(model)
    for k, trip in enumerate(TRIPS):
        assert found[k].low.low < trip <= found[k].low.high
    assert model.count < offset.CLOCKS


def test_search_that_does_not_close_fails_at_the_limit(monkeypatch):
    monkeypatch.setattr(offset, "CLOCKS", 4)
    with pytest.raises(offset.BenchError, match="have not closed after 4 decisions: comparator 0 still searching"):
        measured(Model(TRIPS))


@pytest.mark.parametrize("trip", [100.05, -100.05])
def test_trip_point_just_outside_the_bracket_fails(trip):
    trips = list(TRIPS)
    trips[1] = trip
    side = "low" if trip > 0 else "high"
    with pytest.raises(offset.BenchError, match=rf"comparator 1 \(vos_pos_quarter_mv\) holding low decides {side} at "
                                                r"[+-]100\.0000 mV .* the trip point lies more than 100 mV"):
        measured(Model(trips))


@pytest.mark.parametrize("trip", [99.95, -99.95])
def test_trip_point_just_inside_the_bracket_reads(trip):
    trips = list(TRIPS)
    trips[1] = trip
    assert measured(Model(trips))[1].low.trip == pytest.approx(trip, abs=STEP)


@pytest.mark.parametrize("k, shift", [(0, 0.3), (1, -0.25), (2, 1.7), (3, 0.15), (3, -0.15), (4, 0.05)],
                         ids=["zero_out", "pos_quarter_out", "neg_quarter_far_out", "near_up", "near_down", "pos_half_out"])
def test_held_high_trip_point_farther_out_is_searched(k, shift):
    """Holding high moves the trip point away from the threshold (or either way within 2 mV of
    it): the figure is the held-high trip point, and the hysteresis is printed."""
    high = list(TRIPS)
    high[k] += shift
    found = measured(Model(TRIPS, high))
    assert found[k].high is not None
    assert found[k].high.low < high[k] <= found[k].high.high
    values = dict(line.split(" = ") for line in found[k].lines())
    # within one step of the threshold the two may tie in size and the first is printed
    assert float(values[FIGURES[k]]) == pytest.approx(offset.worst([found[k].low.trip, found[k].high.trip]), abs=1e-4)
    assert abs(float(values[FIGURES[k]])) == pytest.approx(abs(offset.worst([TRIPS[k], high[k]])), abs=STEP)
    assert float(values[f"hysteresis_{NAMES[k]}_mv"]) == pytest.approx(-shift, abs=2 * STEP)
    for other in set(range(5)) - {k}:
        assert found[other].high is None


@pytest.mark.parametrize("k, shift", [(0, -0.3), (1, 0.25), (4, -1.9)])
def test_held_high_trip_point_towards_the_threshold_leaves_the_figure(k, shift):
    """Far from the threshold only the outward end is clocked holding high: a held-high trip point
    on the threshold's side cannot make the figure worse, and is not searched."""
    high = list(TRIPS)
    high[k] += shift
    found = measured(Model(TRIPS, high))
    assert found[k].high is None and len(found[k].probes) == 1
    values = dict(line.split(" = ") for line in found[k].lines())
    assert float(values[FIGURES[k]]) == pytest.approx(TRIPS[k], abs=STEP)
    assert f"hysteresis_{NAMES[k]}_outward_below_mv" in values


def test_near_the_threshold_both_ends_are_clocked_holding_high():
    found = measured(Model(TRIPS))
    assert len(found[3].probes) == 2 and len(found[0].probes) == 1
    assert "hysteresis_pos_half_outward_below_mv" not in dict(line.split(" = ") for line in found[3].lines())


@pytest.mark.parametrize("shift, cause", [(2.1, "decides low at .* the upper end of its search: its hysteresis exceeds 2 mV"),
                                          (-2.1, "decides high at .* the lower end of its search: its hysteresis exceeds 2 mV")])
def test_hysteresis_just_past_two_millivolts_fails(shift, cause):
    high = list(TRIPS)
    high[3] += shift
    with pytest.raises(offset.BenchError, match=r"comparator 3 \(vos_pos_half_mv\) holding high " + cause):
        measured(Model(TRIPS, high))


@pytest.mark.parametrize("shift", [1.85, -1.85])
def test_hysteresis_just_inside_two_millivolts_reads(shift):
    high = list(TRIPS)
    high[3] += shift
    found = measured(Model(TRIPS, high))
    assert found[3].high.trip == pytest.approx(high[3], abs=STEP)


def test_probe_against_both_ends_is_noise_within_a_bracket():
    found = measured(Model(TRIPS, noise=(3,)))
    assert found[3].noise and found[3].high is None
    assert "probe_against_both_ends_pos_half = 1" in found[3].lines()


def test_done_comparators_are_parked_away_from_their_trip_points():
    model = Model(TRIPS)
    parked = []
    clock = model.clock

    def spy(wanted, parked_now=None):
        parked.append(parked_now)
        return clock(wanted, parked_now)
    model.clock = spy
    found = measured(model)
    assert any(parked)
    for now in parked:
        for k, (held, mv) in now.items():
            assert not held and mv == pytest.approx(found[k].low.trip + offset.PARK_MV)


@pytest.mark.parametrize("pair, worst", [((3.0, -4.0), -4.0), ((-3.0, 4.0), 4.0), ((5.0, -4.0), 5.0), ((-5.0, 4.0), -5.0)])
def test_worst_held_state_in_both_orders(pair, worst):
    assert offset.worst(list(pair)) == worst
    assert offset.worst(list(reversed(pair))) == worst


def test_interpolation_against_a_hand_value():
    """Two straight waveforms 2 mV apart, one at -1 and one at +3 mV from a trip point at 0.5:
    proportional to the input less the trip point at any time, so the aim is exactly 0.5."""
    times = np.linspace(0.0, 2.0, 201)
    a = offset.Trial(-0.5, False, times, -1e-3 * times)
    b = offset.Trial(3.5, True, times, 3e-3 * times)
    assert offset.interpolate(a, b, 1.2) == pytest.approx(0.5, abs=1e-9)
    assert offset.interpolate(b, a, 1.2) == pytest.approx(0.5, abs=1e-9)
    flat = offset.Trial(1.0, True, times, np.zeros_like(times))
    assert offset.interpolate(flat, offset.Trial(2.0, True, times, np.zeros_like(times)), 1.2) is None
    assert offset.interpolate(a, a, 1.2) is None


@pytest.mark.parametrize("out, outb, xp, xn, cause", [
    (0.6, 0.0, 0.0, 1.2, "undecided"),
    (1.2, 0.3, 0.0, 1.2, "undecided"),
    (1.2, 0.0, 0.3, 0.9, "undecided"),
    (1.2, 0.0, 1.2, 0.0, "outputs against the latch"),
    (0.0, 1.2, 0.0, 1.2, "outputs against the latch"),
], ids=["out_between", "outb_between", "latch_not_apart", "high_against_latch", "low_against_latch"])
def test_unclear_decision_fails(out, outb, xp, xn, cause):
    with pytest.raises(offset.BenchError, match=cause):
        offset.decision(2, 0.05, False, out, outb, xp, xn, 1.2)


@pytest.mark.parametrize("out, outb, xp, xn, up", [
    (0.97, 0.23, 0.0, 0.73, True), (0.23, 0.97, 0.73, 0.0, False)], ids=["high", "low"])
def test_decision_just_inside_the_levels_reads(out, outb, xp, xn, up):
    assert offset.decision(2, 0.05, False, out, outb, xp, xn, 1.2) is up


class Stalling:
    """A session whose first n analyses stop with 'Timestep too small'."""

    def __init__(self, stalls):
        self.stalls, self.commands = stalls, []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran") and self.stalls:
            self.stalls -= 1
            raise offset.SessionError("ngspice: 'tran' failed (tran simulation(s) aborted)", ["tran simulation(s) aborted"],
                                      ["doAnalyses: TRAN:  Timestep too small; time = 2.2e-09", "tran simulation(s) aborted"])

    def vector(self, name):
        if name == "time":
            return np.linspace(0.0, offset.STOP_NS * 1e-9, 50)
        k = int(name[-1])
        high = 1.2 if k % 2 else 0.0
        return np.full(50, {"out": high, "outb": 1.2 - high, "xp": 1.2 - high, "xn": high}[re.sub(r"\d$", "", name.split(".")[-1]).removesuffix("_")])


def test_stalled_decision_runs_again_with_a_finer_step(tmp_path):
    session = Stalling(1)
    with open(tmp_path / "trials.log", "w") as log:
        bank = offset.Bank(session, 1.2, log)
        found = bank.clock({k: (False, 0.0) for k in range(5)})
    trans = [command for command in session.commands if command.startswith("tran")]
    assert trans == [f"tran {offset.EDGE_NS:g}n {offset.STOP_NS:g}n 0 {offset.TMAX_NS:g}n",
                     f"tran {offset.EDGE_NS:g}n {offset.STOP_NS:g}n 0 {offset.RETRY_TMAX_NS:g}n"]
    assert bank.stalled == 1 and [found[k].up for k in range(5)] == [False, True, False, True, False]


def test_decision_that_stalls_twice_fails(tmp_path):
    with open(tmp_path / "trials.log", "w") as log:
        bank = offset.Bank(Stalling(2), 1.2, log)
        with pytest.raises(offset.SessionError, match="tran"):
            bank.clock({0: (False, 0.0)})


def test_other_failure_runs_no_second_analysis(tmp_path):
    class Failing(Stalling):
        def command(self, text):
            self.commands.append(text)
            if text.startswith("tran"):
                raise offset.SessionError("ngspice: 'tran' failed (Error: no such vector)", ["Error: no such vector"],
                                          ["Error: no such vector"])
    session = Failing(0)
    with open(tmp_path / "trials.log", "w") as log:
        with pytest.raises(offset.SessionError, match="no such vector"):
            offset.Bank(session, 1.2, log).clock({0: (False, 0.0)})
    assert sum(command.startswith("tran") for command in session.commands) == 1


class Pausing:
    """A session whose transient pauses at each of frames, a list of {k: (out, outb, xp, xn)} with
    every comparator not listed settled low; the last frame is the window's end."""

    def __init__(self, frames):
        self.frames, self.at, self.commands = frames, 0, []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            self.at = 0
        elif text == "resume":
            self.at += 1

    def vector(self, name):
        count = len(self.frames)
        if name == "time":
            return np.linspace(0.0, offset.STOP_NS * 1e-9 * (self.at + 1) / count, 20)
        k = int(name[-1])
        levels = dict(zip(["out", "outb", "xp", "xn"], self.frames[self.at].get(k, (0.0, 1.2, 1.2, 0.0))))
        return np.full(20, levels[re.sub(r"\d$", "", name.split(".")[-1]).removesuffix("_")])


SETTLED_HIGH, SETTLED_LOW = (1.2, 0.0, 0.0, 1.2), (0.0, 1.2, 1.2, 0.0)
# xp and xn 0.59 VDD apart, just short of SPLIT
REGENERATING = (1.2, 0.0, 0.3, 1.008)


def test_bank_is_read_at_the_first_pause_at_which_every_comparator_read_has_settled(tmp_path):
    session = Pausing([{2: REGENERATING}, {2: SETTLED_HIGH}, {2: SETTLED_HIGH}])
    with open(tmp_path / "trials.log", "w") as log:
        bank = offset.Bank(session, 1.2, log)
        found = bank.clock({2: (False, 0.05), 3: (False, 0.0)})
    assert [command for command in session.commands if command.startswith(("tran", "resume"))] == [
        f"tran {offset.EDGE_NS:g}n {offset.STOP_NS:g}n 0 {offset.TMAX_NS:g}n", "resume"]
    assert found[2].up and not found[3].up
    assert [f"stop after {point}" for point in offset.CHECKPOINTS] == [command for command in session.commands
                                                                       if command.startswith("stop")]


def test_regenerating_parked_comparator_does_not_hold_the_read(tmp_path):
    session = Pausing([{0: REGENERATING}, {0: SETTLED_HIGH}])
    with open(tmp_path / "trials.log", "w") as log:
        found = offset.Bank(session, 1.2, log).clock({1: (False, 0.0)}, {0: (False, 2.0)})
    assert "resume" not in session.commands and not found[1].up


def test_latch_regenerating_at_the_window_end_fails_undecided(tmp_path):
    session = Pausing([{4: REGENERATING}] * 3)
    with open(tmp_path / "trials.log", "w") as log:
        with pytest.raises(offset.BenchError, match=r"undecided comparator 4 .* 4 ns after the clock edge"):
            offset.Bank(session, 1.2, log).clock({4: (True, -0.05)})
    assert session.commands.count("resume") == 2


@pytest.mark.parametrize("levels, done", [
    (SETTLED_HIGH, True), (SETTLED_LOW, True),
    ((0.97, 0.23, 0.0, 0.73), True), ((0.23, 0.97, 0.73, 0.0), True),
    ((0.95, 0.0, 0.0, 1.2), False), ((1.2, 0.25, 0.0, 1.2), False),
    ((0.25, 1.2, 1.2, 0.0), False), ((0.0, 0.95, 1.2, 0.0), False),
    (REGENERATING, False), ((0.0, 1.2, 1.008, 0.3), False),
    ((1.2, 0.0, 1.2, 0.0), False), ((0.0, 1.2, 0.0, 1.2), False),
], ids=["high", "low", "high_just_inside", "low_just_inside", "out_just_under_high", "outb_just_over_low",
        "out_just_over_low", "outb_just_under_high", "apart_just_short_high", "apart_just_short_low",
        "high_against_latch", "low_against_latch"])
def test_settled_just_inside_and_past_each_limit(levels, done):
    assert offset.settled(*levels, 1.2) is done


# the bank in ngspice


def test_second_simulation_moves_each_comparator_by_its_own_change(sample, tmp_path):
    """One session changes four comparators against the sample's own run, each by a hand value.

    Comparator 0 gets 5 mV in series with the gate of ip: at threshold 0 all four input devices
    sit at 0.55 V with equal gm, so the source adds 5 mV to its input and its offset falls by 5 mV
    (at +-0.30 V the strong and the weak side's gm differ, and it would not refer 1:1).
    Comparators 1 and 2 have their reference raised by 5 mV and lowered by 5 mV. Comparator 3 gets
    0.5 mV / VDD times v(out3) taken from inp3 and added to inn3, a differential -1 mV while the
    latch holds high and none while it holds low. Its trip point lies above the threshold in
    this sample, so holding high moves it 1 mV farther out, which the held-high check must find.
    Comparator 4 is left alone."""
    spice, _, before = sample
    assert before["vos_pos_half_held_low_mv"] > 0
    text = spice.read_text().replace("XMip_0 dp_0 inp0 ", "XMip_0 dp_0 inp0_gate ")
    text = text.replace("XMip_3 dp_3 inp3 ", "XMip_3 dp_3 inp3_gate ")
    text = text.replace("XMin_3 dn_3 inn3 ", "XMin_3 dn_3 inn3_gate ")
    gain = 0.5e-3 / 1.2
    text = text.replace(".ends cmp_bank", f"Vgate_0 inp0_gate inp0 dc 5m\nEheld_p inp3_gate inp3 out3 vss {-gain:.9g}\n"
                                          f"Eheld_n inn3_gate inn3 out3 vss {gain:.9g}\n.ends cmp_bank")
    changed = tmp_path / "changed.spice"
    changed.write_text(text)
    done, after = run(changed, header(tmp_path, 3), tmp_path / "run", "--shift-mv", "1=5", "--shift-mv", "2=-5")
    assert done.returncode == 0, done.stderr
    for figure, moved in zip(FIGURES, [-5.0, 5.0, -5.0, None, 0.0]):
        if moved is not None:
            assert after[figure] - before[figure] == pytest.approx(moved, abs=0.5), figure
    assert after["vos_pos_half_held_low_mv"] == pytest.approx(before["vos_pos_half_held_low_mv"], abs=0.5)
    assert after["hysteresis_pos_half_mv"] == pytest.approx(-1.0, abs=0.2)
    assert after["vos_pos_half_held_high_mv"] == pytest.approx(after["vos_pos_half_held_low_mv"] + 1.0, abs=0.2)
    assert after["vos_pos_half_mv"] == offset.worst([after["vos_pos_half_held_low_mv"], after["vos_pos_half_held_high_mv"]])


def test_mismatch_samples_are_fixed_by_seed(sample, tmp_path):
    """A second session of seed 3 prints exactly what the first did; seed 4 moves every figure."""
    spice, text, first = sample
    for figure in FIGURES:
        assert abs(first[figure]) < 40, figure
    done, _ = run(spice, header(tmp_path, 3), tmp_path / "again")
    assert done.returncode == 0, done.stderr
    assert done.stdout == text
    done, other = run(spice, header(tmp_path, 4), tmp_path / "other")
    assert done.returncode == 0, done.stderr
    for figure in FIGURES:
        assert other[figure] != first[figure], figure


def test_read_at_a_pause_prints_what_the_full_window_does(sample, tmp_path):
    """The sample again with no pauses, every decision read at the window's end: the pauses leave
    the time steps, the decisions and so every figure as they were."""
    spice, text, _ = sample
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    script = ("import sys; sys.path.insert(0, sys.argv[1]); import offset; offset.CHECKPOINTS = range(0); "
              "sys.exit(offset.main(sys.argv[2:]))")
    done = subprocess.run([sys.executable, "-c", script, str(BENCH.parent), "--netlist", str(spice),
                           "--header", str(header(tmp_path, 3)), "--dir", str(tmp_path / "run")],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    assert done.stdout == text
    assert "condition met" in (spice.parent / "run" / "offset.log").read_text()
    assert "condition met" not in (tmp_path / "run" / "offset.log").read_text()


@pytest.mark.parametrize("corner, seed", [("ss_hot", 5), ("ff_cold", 6)])
def test_aimed_search_against_a_full_bisection(tmp_path, corner, seed):
    """One comparator alone, the others parked: the aimed search and a plain bisection of the
    whole bracket, each decision from its own operating point, end in brackets one resolution
    step wide that overlap, in both held states."""
    need_tools("ngspice")
    spice, path = schematic(tmp_path), header(tmp_path, seed, corner)
    results = []
    for options in ([], ["--bisect"]):
        done, values = run(spice, path, tmp_path / f"run{len(results)}", "--only", "3", *options)
        assert done.returncode == 0, done.stderr
        results.append(values)
    aimed, halved = results
    assert aimed["vos_pos_half_mv"] == pytest.approx(halved["vos_pos_half_mv"], abs=STEP)
    assert aimed["vos_pos_half_held_low_mv"] == pytest.approx(halved["vos_pos_half_held_low_mv"], abs=STEP)
    assert aimed["decisions"] < halved["decisions"]


def test_missing_netlist_fails(tmp_path):
    done, values = run(tmp_path / "absent.spice", plain_header(tmp_path), tmp_path)
    assert done.returncode != 0 and "absent.spice" in done.stderr and not values


def test_missing_header_fails(tmp_path):
    done, values = run(schematic(tmp_path), tmp_path / "absent_header.spice", tmp_path)
    assert done.returncode != 0 and "header" in done.stderr and "absent_header.spice" in done.stderr and not values


@pytest.mark.parametrize("text, cause", [
    (".temp 27\n.param vdd=1.2\n", "unknown subckt"),
    (".lib {folder}/nokit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n", "Could not find library file"),
    ("garbage here\n.lib\n.param vdd=1.2\n", "bad syntax"),
], ids=["no_models", "unknown_library", "garbled"])
def test_bad_header_fails(tmp_path, text, cause):
    need_tools("ngspice")
    path = tmp_path / "header.spice"
    path.write_text(text.format(folder=tmp_path))
    done, values = run(schematic(tmp_path), path, tmp_path)
    assert done.returncode != 0 and "failed" in done.stderr and not values
    assert cause in done.stderr or cause in (tmp_path / "offset.log").read_text()


def test_header_without_supply_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    done, values = run(schematic(tmp_path), path, tmp_path)
    assert done.returncode != 0 and "no supply" in done.stderr and not values


@pytest.mark.parametrize("given, vdd", [(None, 1.2), ("1.08", 1.08)])
def test_supply_from_option_before_header(tmp_path, given, vdd):
    assert offset.supply(given, plain_header(tmp_path)) == vdd


@pytest.mark.parametrize("given, cause", [("1.2V", "is not a voltage"), ("12", "lies outside")])
def test_bad_supply_fails(tmp_path, given, cause):
    with pytest.raises(offset.BenchError, match=cause):
        offset.supply(given, plain_header(tmp_path))


def bank_text(ports, body="XM1 d g s vss sg13_lv_nmos w=1u l=0.13u\n"):
    return f".subckt cmp_bank {' '.join(ports)}\n{body}.ends\n"


@pytest.mark.parametrize("text, cause", [
    ("* nothing here\n", "no subcircuit cmp_bank"),
    (bank_text(offset.ports()[:-1]), "missing outb4"),
    (bank_text(offset.ports() + ["trim"]), "unexpected trim"),
    (bank_text(offset.ports()[:-1] + ["outb5"]), "missing outb4, unexpected outb5"),
    (bank_text(offset.ports(), "R1 out0 outb0 1k\n"), "holds no sg13_lv_nmos"),
])
def test_garbled_netlist_fails(tmp_path, text, cause):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    done, values = run(path, plain_header(tmp_path), tmp_path)
    assert done.returncode != 0 and cause in done.stderr and not values


@pytest.mark.parametrize("option, cause", [("5", "is not K=mV"), ("1=five", "is not K=mV"), ("5=1", "no comparator 5")])
def test_bad_shift_fails(tmp_path, option, cause):
    done, values = run(schematic(tmp_path), plain_header(tmp_path), tmp_path, "--shift-mv", option)
    assert done.returncode != 0 and cause in done.stderr and not values


def test_resolution_and_bracket():
    assert offset.BRACKET_MV >= 80
    assert offset.RESOLUTION_MV == STEP <= 0.1
    assert offset.PARK_MV > offset.RESOLUTION_MV and offset.HIGH_STEP_MV < offset.HYSTERESIS_MV
