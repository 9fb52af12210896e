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
HELD = [name.removesuffix("_mv") + f"_held_{state}_mv" for name in FIGURES for state in ("low", "high")]

sys.path.insert(0, str(BENCH.parent))
import offset  # noqa: E402


def header(folder, mismatch=False, seed=1):
    """The MOS part of a tt header as signoff writes it."""
    path = folder / "header.spice"
    section = "mos_tt_mismatch" if mismatch else "mos_tt"
    path.write_text(f"* tt\n.lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}\n"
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
def nominal(tmp_path_factory):
    """The schematic bank at tt without mismatch, and its figures."""
    need_tools("ngspice")
    folder = tmp_path_factory.mktemp("nominal")
    spice = schematic(folder)
    done, values = run(spice, header(folder), folder / "run")
    assert done.returncode == 0, done.stderr
    return spice, values


def test_nominal_bank(nominal):
    """Every comparator is symmetric, so its two held states mirror each other; the printed
    figure is the one of larger magnitude."""
    _, values = nominal
    assert sorted(values) == sorted(FIGURES + HELD)
    for figure in FIGURES:
        low, high = (values[figure.removesuffix("_mv") + f"_held_{state}_mv"] for state in ("low", "high"))
        assert values[figure] == offset.worst([low, high])
        assert abs(values[figure]) < 40
    assert values["vos_zero_held_low_mv"] == pytest.approx(-values["vos_zero_held_high_mv"], abs=0.25)
    # comparators 1 and 2 (3 and 4) are mirror images of each other
    assert values["vos_pos_quarter_held_low_mv"] == pytest.approx(-values["vos_neg_quarter_held_high_mv"], abs=0.25)
    assert values["vos_pos_half_held_high_mv"] == pytest.approx(-values["vos_neg_half_held_low_mv"], abs=0.25)


@pytest.mark.parametrize("shift", [5.0, -5.0])
def test_reference_shift_moves_its_comparator_alone(nominal, tmp_path, shift):
    """Second simulation: raising comparator 1's reference by 5 mV raises its trip point by 5 mV."""
    spice, before = nominal
    done, after = run(spice, header(tmp_path), tmp_path / "run", "--shift-mv", f"1={shift:g}")
    assert done.returncode == 0, done.stderr
    for name in HELD:
        moved = shift if name.startswith("vos_pos_quarter_") else 0.0
        assert after[name] - before[name] == pytest.approx(moved, abs=0.5), name


def test_gate_offset_reads_negative(nominal, tmp_path):
    """A 5 mV source in series with the gate of comparator 0's ip adds 5 mV to its input, so it
    trips 5 mV early: its offset falls by 5 mV, with no help from the bench.

    Hand value: at threshold 0 all four input devices sit at 0.55 V with equal gm, so the source
    refers to the input 1:1 (at +-0.30 V the strong and the weak side's gm differ, and it would not)."""
    spice, before = nominal
    text = spice.read_text().replace("XMip_0 dp_0 inp0 ", "XMip_0 dp_0 inp0_gate ")
    text = text.replace(".ends cmp_bank", "Vgate_0 inp0_gate inp0 dc 5m\n.ends cmp_bank")
    shifted = tmp_path / "gate_offset.spice"
    shifted.write_text(text)
    done, after = run(shifted, header(tmp_path), tmp_path / "run")
    assert done.returncode == 0, done.stderr
    for name in HELD:
        moved = -5.0 if name.startswith("vos_zero_") else 0.0
        assert after[name] - before[name] == pytest.approx(moved, abs=0.5), name


def test_trip_point_outside_the_bracket_fails(nominal, tmp_path):
    spice, _ = nominal
    done, values = run(spice, header(tmp_path), tmp_path / "run", "--shift-mv", "2=150")
    assert done.returncode != 0
    assert "comparator 2 (vos_neg_quarter_mv)" in done.stderr and "at both ends of its bracket" in done.stderr
    assert not values


def test_mismatch_samples_are_fixed_by_seed(tmp_path):
    need_tools("ngspice")
    spice = schematic(tmp_path)
    seen = []
    for seed in (3, 3, 4):
        folder = tmp_path / f"run{len(seen)}"
        folder.mkdir()
        done, values = run(spice, header(folder, mismatch=True, seed=seed), folder / "run")
        assert done.returncode == 0, done.stderr
        seen.append(values)
    assert seen[0] == seen[1]
    for name in HELD:
        assert seen[0][name] != seen[2][name], name
        assert abs(seen[0][name]) < 60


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


def session_log(trips, vdd=1.2, undecided=None):
    """The log lines a session writes for comparators of the given trip points (mV), each search
    bisecting as the deck does; undecided = (held, step, k) leaves that output at mid-supply."""
    lines = []
    for held in offset.HELD:
        trials = [[-offset.BRACKET_MV] * 5, [offset.BRACKET_MV] * 5]
        bracket = [[-offset.BRACKET_MV, offset.BRACKET_MV] for _ in range(5)]
        for step in range(1, 3 + offset.steps()):
            if step > 2:
                trials.append([(low + high) / 2 for low, high in bracket])
            for k in range(5):
                trial = float(f"{trials[step - 1][k]:.6g}")
                out = vdd if trial > trips[held, k] else 0.0
                if undecided == (held, step, k):
                    out = vdd / 2
                lines.append(f"trial {held} {step} {k} {trial:.6g} {out:g} {vdd - out:g}")
                if step > 2:
                    bracket[k][1 if out > vdd / 2 else 0] = trials[step - 1][k]
    return "\n".join(lines) + "\n"


TRIPS = {(held, k): value for held in offset.HELD for k, value in enumerate([3.3, -12.34, 45.6, -0.07, 99.0])}


def test_log_replay_against_known_trip_points():
    found = offset.trip_points(session_log(TRIPS), 1.2)
    for key, value in TRIPS.items():
        assert found[key] == pytest.approx(value, abs=offset.RESOLUTION_MV / 2)


@pytest.mark.parametrize("cut, cause", [
    (lambda log: "", "holds no decision of comparator 0"),
    (lambda log: log.rsplit("\n", 2)[0] + "\n", "holds no decision of comparator 4 (vos_neg_half_mv) holding high at step 13"),
    (lambda log: log.replace("trial 0 5 2 ", "trial 0 5 2 x"), "unreadable line"),
    (lambda log: log.replace("trial 0 5 2 ", "trial 0 5 2 1 "), "unreadable line"),
], ids=["empty", "truncated", "garbled", "extra_field"])
def test_log_without_a_figure_fails(cut, cause):
    with pytest.raises(offset.BenchError, match=re.escape(cause)):
        offset.trip_points(cut(session_log(TRIPS)), 1.2)


def test_undecided_output_fails():
    with pytest.raises(offset.BenchError, match=r"comparator 3 \(vos_pos_half_mv\) undecided at step 7"):
        offset.trip_points(session_log(TRIPS, undecided=(1, 7, 3)), 1.2)


@pytest.mark.parametrize("trip, cause", [(100.5, "decides low at both ends"), (-100.5, "decides high at both ends")])
def test_trip_point_just_outside_the_bracket_fails(trip, cause):
    trips = dict(TRIPS)
    trips[0, 1] = trip
    with pytest.raises(offset.BenchError, match=r"comparator 1 \(vos_pos_quarter_mv\) holding low " + cause):
        offset.trip_points(session_log(trips), 1.2)


def test_trip_point_just_inside_the_bracket_reads():
    trips = dict(TRIPS)
    trips[0, 1] = 99.5
    assert offset.trip_points(session_log(trips), 1.2)[0, 1] == pytest.approx(99.5, abs=offset.RESOLUTION_MV / 2)


def test_swapped_outputs_fail():
    log = session_log(TRIPS)
    swapped = re.sub(r"(?m)^(trial \d+ \d+ 0 \S+) (\S+) (\S+)$", r"\1 \3 \2", log)
    with pytest.raises(offset.BenchError, match="out and outb are swapped"):
        offset.trip_points(swapped, 1.2)


def test_search_out_of_step_fails():
    log = session_log(TRIPS).replace("trial 1 3 4 0 ", "trial 1 3 4 0.5 ")
    with pytest.raises(offset.BenchError, match="not the middle of -100 to 100 mV"):
        offset.trip_points(log, 1.2)


@pytest.mark.parametrize("pair, worst", [((3.0, -4.0), -4.0), ((-3.0, 4.0), 4.0), ((5.0, -4.0), 5.0), ((-5.0, 4.0), -5.0)])
def test_worst_held_state_in_both_orders(pair, worst):
    assert offset.worst(list(pair)) == worst
    assert offset.worst(list(reversed(pair))) == worst


def test_resolution_and_bracket():
    assert offset.BRACKET_MV >= 80
    assert 2 * offset.BRACKET_MV / 2 ** offset.steps() <= offset.RESOLUTION_MV <= 0.1
