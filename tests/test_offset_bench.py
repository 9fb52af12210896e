import os
import re
import subprocess
import sys

import pytest

from canard import netlist, params
from conftest import CASES, ROOT, need_tools, pdk_root

BENCH = ROOT / "benches" / "offset.py"
SIZING = CASES / "comparator" / "sizing_provisional.json"
FIGURES = ["vos_zero_mv", "vos_pos_quarter_mv", "vos_neg_quarter_mv", "vos_pos_half_mv", "vos_neg_half_mv"]
NAMES = [figure.removeprefix("vos_").removesuffix("_mv") for figure in FIGURES]

sys.path.insert(0, str(BENCH.parent))
import offset  # noqa: E402


def header(folder, seed):
    """The MOS part of a tt mismatch header as signoff writes it."""
    path = folder / "header.spice"
    path.write_text(f"* tt\n.lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch\n"
                    f".option seed={seed} \n.temp 27\n.param vdd=1.2\n")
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


def test_second_simulation_moves_each_comparator_by_its_own_change(sample, tmp_path):
    """One session changes four comparators against the sample's own run, each by a hand value.

    Comparator 0 gets 5 mV in series with the gate of ip: at threshold 0 all four input devices
    sit at 0.55 V with equal gm, so the source adds 5 mV to its input and its offset falls by 5 mV
    (at +-0.30 V the strong and the weak side's gm differ, and it would not refer 1:1).
    Comparators 1 and 2 have their reference raised by 5 mV and lowered by 5 mV. Comparator 3 gets
    0.5 mV / VDD times v(out3) added to inp3 and taken from inn3, a differential 1 mV while the
    latch holds high and none while it holds low: 1 mV of hysteresis, which the held-high search
    must find. Comparator 4 is left alone."""
    spice, _, before = sample
    text = spice.read_text().replace("XMip_0 dp_0 inp0 ", "XMip_0 dp_0 inp0_gate ")
    text = text.replace("XMip_3 dp_3 inp3 ", "XMip_3 dp_3 inp3_gate ")
    text = text.replace("XMin_3 dn_3 inn3 ", "XMin_3 dn_3 inn3_gate ")
    gain = 0.5e-3 / 1.2
    text = text.replace(".ends cmp_bank", f"Vgate_0 inp0_gate inp0 dc 5m\nEheld_p inp3_gate inp3 out3 vss {gain:.9g}\n"
                                          f"Eheld_n inn3_gate inn3 out3 vss {-gain:.9g}\n.ends cmp_bank")
    changed = tmp_path / "changed.spice"
    changed.write_text(text)
    done, after = run(changed, header(tmp_path, 3), tmp_path / "run", "--shift-mv", "1=5", "--shift-mv", "2=-5")
    assert done.returncode == 0, done.stderr
    for figure, moved in zip(FIGURES, [-5.0, 5.0, -5.0, None, 0.0]):
        if moved is not None:
            assert after[figure] - before[figure] == pytest.approx(moved, abs=0.5), figure
    assert after["vos_pos_half_held_low_mv"] == pytest.approx(before["vos_pos_half_mv"], abs=0.5)
    assert after["hysteresis_pos_half_mv"] == pytest.approx(1.0, abs=0.2)
    assert after["vos_pos_half_held_high_mv"] == pytest.approx(after["vos_pos_half_held_low_mv"] - 1.0, abs=0.2)
    assert after["vos_pos_half_mv"] == offset.worst([after["vos_pos_half_held_low_mv"], after["vos_pos_half_held_high_mv"]])


def test_mismatch_samples_are_fixed_by_seed(sample, tmp_path):
    """A second session of seed 3 prints exactly what the first did; seed 4 moves every figure.
    Without a held-high search each comparator's hysteresis is below the resolution."""
    spice, text, first = sample
    for figure in FIGURES:
        assert abs(first[figure]) < 40, figure
    for name in NAMES:
        if f"hysteresis_{name}_mv" not in first:
            assert first[f"hysteresis_{name}_below_mv"] == pytest.approx(offset.resolution(), abs=1e-4)
    done, _ = run(spice, header(tmp_path, 3), tmp_path / "again")
    assert done.returncode == 0, done.stderr
    assert done.stdout == text
    done, other = run(spice, header(tmp_path, 4), tmp_path / "other")
    assert done.returncode == 0, done.stderr
    for figure in FIGURES:
        assert other[figure] != first[figure], figure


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
    assert done.returncode != 0 and "ngspice failed" in done.stderr and cause in done.stderr and not values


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


def session_log(low, high=None, vdd=1.2, undecided=None, swapped=(), inverted=()):
    """The log lines a session writes for comparators of the given held-low and held-high trip
    points (mV), each search following its decisions as the deck does. undecided = (search, step,
    k) leaves that output at mid-supply; comparators in swapped have out and outb exchanged, those
    in inverted decide against their held-low bracket at both ends of the probe."""
    high = high or low
    lines = []

    def clock(search, step, trials, trips):
        decided = []
        for k, trial in enumerate(trials):
            above = (trial > trips[k]) != (k in swapped)
            out = vdd if above != (search == "probe" and k in inverted) else 0.0
            if undecided == (search, step, k):
                out = vdd / 2
            lines.append(f"trial {search} {step} {k} {trial:.6g} {out:g} {vdd - out:g}")
            decided.append(out > vdd - out)
        return decided

    def bisect(search, first, count, brackets, trips):
        for step in range(first, first + count):
            trials = [(lo + hi) / 2 for lo, hi in brackets]
            for bracket, trial, decided in zip(brackets, trials, clock(search, step, trials, trips)):
                bracket[1 if decided else 0] = trial

    brackets = [[-offset.BRACKET_MV, offset.BRACKET_MV] for _ in range(5)]
    bisect("low", 1, offset.steps(), brackets, low)
    if any(lo == -offset.BRACKET_MV or hi == offset.BRACKET_MV for lo, hi in brackets):
        clock("ends", 1, [-offset.BRACKET_MV] * 5, low)
        clock("ends", 2, [offset.BRACKET_MV] * 5, low)
    up = clock("probe", 1, [lo for lo, _ in brackets], high)
    down = [not decided for decided in clock("probe", 2, [hi for _, hi in brackets], high)]
    up, down = [a and not b for a, b in zip(up, down)], [b and not a for a, b in zip(up, down)]
    if any(up) or any(down):
        middles = [(lo + hi) / 2 for lo, hi in brackets]
        near = [lo - offset.resolution() if rises else hi + offset.resolution() for (lo, hi), rises in zip(brackets, up)]
        decided = clock("high", 1, near, high)
        if any((rises and still) or (falls and not still) for rises, falls, still in zip(up, down, decided)):
            far = [middle + (-1 if rises else 1) * offset.HYSTERESIS_MV for middle, rises in zip(middles, up)]
            brackets = [[end, inner] if rises else [inner, end] for inner, end, rises in zip(near, far, up)]
            clock("high", 2, far, high)
            bisect("high", 3, offset.narrow_steps(), brackets, high)
    return "\n".join(lines) + "\n"


TRIPS = [3.3, -12.34, 45.6, -0.07, 99.0]


def test_log_replay_against_known_trip_points():
    log = session_log(TRIPS)
    assert "trial ends" not in log and "trial high" not in log
    found = offset.trip_points(log, 1.2)
    for k, value in enumerate(TRIPS):
        assert found[k][0] == pytest.approx(value, abs=offset.resolution() / 2)
        assert found[k][1] is None
    lines = offset.report(found)
    assert lines[:5] == [f"{figure} = {found[k][0]:.4f}" for k, figure in enumerate(FIGURES)]
    assert lines[5:] == [f"hysteresis_{name}_below_mv = 0.0977" for name in NAMES]


@pytest.mark.parametrize("shift, steps", [(-0.1, 1), (-1.0, 2 + offset.narrow_steps()), (0.7, 2 + offset.narrow_steps())],
                         ids=["next_bracket", "trips_lower", "trips_higher"])
def test_probe_that_disagrees_searches_holding_high(shift, steps):
    """Comparator 1's held-high trip point lies outside its held-low search's last bracket, the
    others' inside it: only comparator 1 reports two trip points and its hysteresis. A held-high
    trip point in the next bracket takes one step, any other the search out to 2 mV."""
    high = list(TRIPS)
    high[1] += shift
    high[3] += 0.02
    log = session_log(TRIPS, high)
    assert len(re.findall(r"(?m)^trial high \d+ 1 ", log)) == steps
    found = offset.trip_points(log, 1.2)
    assert found[1][1] == pytest.approx(high[1], abs=offset.resolution() / 2)
    assert [found[k][1] for k in (0, 2, 3, 4)] == [None] * 4
    values = dict(line.split(" = ") for line in offset.report(found))
    assert float(values["vos_pos_quarter_mv"]) == pytest.approx(offset.worst([TRIPS[1], high[1]]), abs=0.1)
    assert float(values["hysteresis_pos_quarter_mv"]) == pytest.approx(-shift, abs=0.1)
    assert "hysteresis_pos_quarter_below_mv" not in values and "vos_zero_held_high_mv" not in values
    assert float(values["hysteresis_pos_half_below_mv"]) == pytest.approx(offset.resolution(), abs=1e-4)


@pytest.mark.parametrize("shift, cause", [(-2.1, "decides high at .* 2 mV under"), (2.1, "decides low at .* 2 mV over")])
def test_hysteresis_just_past_the_narrow_bracket_fails(shift, cause):
    high = list(TRIPS)
    high[1] += shift
    with pytest.raises(offset.BenchError, match=r"comparator 1 \(vos_pos_quarter_mv\) holding high " + cause
                       + " its held-low trip point: its hysteresis exceeds 2 mV"):
        offset.trip_points(session_log(TRIPS, high), 1.2)


@pytest.mark.parametrize("shift", [-1.9, 1.9])
def test_hysteresis_just_inside_the_narrow_bracket_reads(shift):
    high = list(TRIPS)
    high[1] += shift
    found = offset.trip_points(session_log(TRIPS, high), 1.2)
    assert found[1][1] == pytest.approx(high[1], abs=offset.resolution() / 2)


@pytest.mark.parametrize("cut, cause", [
    (lambda log: "", "holds no decision of comparator 0 (vos_zero_mv) holding low at step 1"),
    (lambda log: log.rsplit("\n", 2)[0] + "\n",
     "holds no decision of comparator 4 (vos_neg_half_mv) holding high (probe) at step 2"),
    (lambda log: log.replace("trial low 5 2 ", "trial low 5 2 x"), "unreadable line"),
    (lambda log: log.replace("trial low 5 2 ", "trial low 5 2 1 "), "unreadable line"),
    (lambda log: log.replace("trial low 5 2 ", "trial lowish 5 2 "), "unreadable line"),
    (lambda log: log.replace("trial probe 1 2 ", "trial low 1 2 "), "holds step 1 of comparator 2 holding low twice"),
], ids=["empty", "truncated", "garbled", "extra_field", "unknown_search", "repeated"])
def test_log_without_a_figure_fails(cut, cause):
    with pytest.raises(offset.BenchError, match=re.escape(cause)):
        offset.trip_points(cut(session_log(TRIPS)), 1.2)


@pytest.mark.parametrize("where, cause", [
    (("low", 7, 3), "comparator 3 (vos_pos_half_mv) undecided holding low at step 7"),
    (("probe", 2, 0), "comparator 0 (vos_zero_mv) undecided holding high (probe) at step 2"),
])
def test_undecided_output_fails(where, cause):
    with pytest.raises(offset.BenchError, match=re.escape(cause)):
        offset.trip_points(session_log(TRIPS, undecided=where), 1.2)


@pytest.mark.parametrize("trip, cause", [(100.5, "decides low at both ends"), (-100.5, "decides high at both ends")])
def test_trip_point_just_outside_the_bracket_fails(trip, cause):
    trips = list(TRIPS)
    trips[1] = trip
    with pytest.raises(offset.BenchError, match=r"comparator 1 \(vos_pos_quarter_mv\) holding low " + cause):
        offset.trip_points(session_log(trips), 1.2)


@pytest.mark.parametrize("trip", [99.95, -99.95])
def test_trip_point_just_inside_the_bracket_reads(trip):
    trips = list(TRIPS)
    trips[1] = trip
    log = session_log(trips)
    assert "trial ends" in log
    assert offset.trip_points(log, 1.2)[1][0] == pytest.approx(trip, abs=offset.resolution() / 2)


def test_swapped_outputs_fail():
    with pytest.raises(offset.BenchError, match=r"comparator 0 \(vos_zero_mv\) .*out and outb are swapped"):
        offset.trip_points(session_log(TRIPS, swapped={0}), 1.2)


@pytest.mark.parametrize("change, cause", [
    (lambda log: log.replace("trial low 1 4 0 ", "trial low 1 4 0.5 "), "tried 0.5 mV at step 1, not 0 mV"),
    (lambda log: re.sub(r"(?m)^trial probe 1 2 \S+", "trial probe 1 2 45.5", log), "tried 45.5 mV at step 1"),
    (lambda log: log + "trial ends 1 0 -100 0 1.2\n", "holds decisions holding low (ends) from step 1 on, which no"),
    (lambda log: log + "trial high 1 0 1.3 0 1.2\n", "holds decisions holding high from step 1 on, which no"),
    (lambda log: session_log(TRIPS, [3.3, -12.44, 45.6, -0.07, 99.0]) + "trial high 2 0 1.3 0 1.2\n",
     "holds decisions holding high from step 2 on, which no"),
], ids=["bisection", "probe", "ends_not_called_for", "high_not_called_for", "wide_not_called_for"])
def test_search_out_of_step_fails(change, cause):
    with pytest.raises(offset.BenchError, match=re.escape(cause)):
        offset.trip_points(change(session_log(TRIPS)), 1.2)


@pytest.mark.parametrize("pair, worst", [((3.0, -4.0), -4.0), ((-3.0, 4.0), 4.0), ((5.0, -4.0), 5.0), ((-5.0, 4.0), -5.0)])
def test_worst_held_state_in_both_orders(pair, worst):
    assert offset.worst(list(pair)) == worst
    assert offset.worst(list(reversed(pair))) == worst


def test_resolution_and_brackets():
    assert offset.BRACKET_MV >= 80
    assert offset.resolution() == 2 * offset.BRACKET_MV / 2 ** offset.steps() <= offset.RESOLUTION_MV
    narrow = (offset.HYSTERESIS_MV - offset.resolution() / 2) / 2 ** offset.narrow_steps()
    assert narrow <= offset.RESOLUTION_MV


def stalled_then(second, calls):
    """A stand-in for offset.run: the first session stalls, the next returns `second`."""
    def fake(text, folder):
        calls.append(text)
        if len(calls) == 1:
            (folder / "offset.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.2e-09\ntran simulation(s) aborted\n")
            raise offset.BenchError(f"ngspice failed (tran simulation(s) aborted); see {folder}/offset.log")
        if second is None:
            (folder / "offset.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise offset.BenchError(f"ngspice failed again; see {folder}/offset.log")
        return second
    return fake


def test_stalled_session_runs_again_with_a_finer_step(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(offset, "run", stalled_then(session_log(TRIPS), calls))
    code = offset.main(["--netlist", str(schematic(tmp_path)), "--header", str(plain_header(tmp_path)), "--dir", str(tmp_path),
                        "--vdd", "1.2"])
    assert code == 0
    printed = capsys.readouterr()
    assert "stalled_first_session = 1" in printed.out and printed.err == ""
    assert len(calls) == 2
    assert f" 0 {offset.TMAX_NS:g}n" in calls[0] and f" 0 {offset.RETRY_TMAX_NS:g}n" not in calls[0]
    assert f" 0 {offset.RETRY_TMAX_NS:g}n" in calls[1] and f" 0 {offset.TMAX_NS:g}n" not in calls[1]
    assert (tmp_path / "offset_first.log").is_file()


def test_session_that_stalls_twice_fails(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(offset, "run", stalled_then(None, calls))
    code = offset.main(["--netlist", str(schematic(tmp_path)), "--header", str(plain_header(tmp_path)), "--dir", str(tmp_path),
                        "--vdd", "1.2"])
    assert code == 1 and len(calls) == 2
    assert "failed again" in capsys.readouterr().err


def test_other_failure_runs_no_second_session(tmp_path, monkeypatch):
    calls = []

    def fake(text, folder):
        calls.append(text)
        (folder / "offset.log").write_text("Error: no such vector\n")
        raise offset.BenchError("ngspice failed (Error: no such vector)")
    monkeypatch.setattr(offset, "run", fake)
    code = offset.main(["--netlist", str(schematic(tmp_path)), "--header", str(plain_header(tmp_path)), "--dir", str(tmp_path),
                        "--vdd", "1.2"])
    assert code == 1 and len(calls) == 1


def test_probe_against_both_ends_is_noise_within_a_bracket():
    log = session_log(TRIPS, inverted=(2,))
    assert "trial high" not in log
    found = offset.trip_points(log, 1.2)
    assert found[2] == (pytest.approx(TRIPS[2], abs=offset.resolution() / 2), None, True)
    assert found[1][2] is False
    lines = offset.report(found)
    assert "probe_against_both_ends_neg_quarter = 1" in lines
    assert f"vos_neg_quarter_mv = {found[2][0]:.4f}" in lines


def test_probe_against_both_ends_beside_a_real_hysteresis():
    high = list(TRIPS)
    high[0] -= 1.0
    log = session_log(TRIPS, high, inverted=(2,))
    found = offset.trip_points(log, 1.2)
    assert found[0][1] == pytest.approx(TRIPS[0] - 1.0, abs=offset.resolution())
    assert found[2][1] is None and found[2][2] is True
