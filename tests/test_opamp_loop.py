import json
import math
import shutil
import sys

import pytest

from canard import netlist, params
from conftest import CASES, ROOT, need_tools

sys.path.insert(0, str(ROOT / "benches"))
import opamp_loop as bench  # noqa: E402

SIZING = ROOT / "build" / "sizing" / "stage.json"
LIMITS = ROOT / "signoff" / "stage.limits.toml"


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    return netlist.write("opamp", SIZING, folder / "opamp.spice")


@pytest.fixture(scope="module")
def ibias():
    return netlist.opamp_ibias_ua(params.opamp(SIZING))


@pytest.fixture(scope="module")
def tt(cell, ibias, tmp_path_factory):
    need_tools("ngspice")
    return bench.run(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, tmp_path_factory.mktemp("tt"))


# the cell

def test_ibias_is_the_sinks_current_density_times_the_master():
    amp = params.opamp(SIZING)
    sink = amp.devices["sink"]
    assert netlist.opamp_ibias_ua(amp) == pytest.approx(sink.current_ua / sink.w_um * 10.0, rel=1e-12)


def test_cell_draws_every_finger_within_the_kits_limit(cell):
    for line in cell.read_text().splitlines():
        if line.startswith("XM"):
            fields = dict(field.split("=") for field in line.split()[6:])
            width = float(fields["w"].rstrip("u")) / int(fields["ng"])
            assert 0.15 <= width <= 10.0, line


def test_cell_holds_no_ideal_element(cell):
    _, body, _ = bench.spice.subckt(cell, "opamp")
    for line in body.splitlines():
        if line.startswith("*"):
            continue
        assert line.split()[0][0].upper() == "X", line   # subcircuit calls of the kit's devices only
        assert line.split()[-3 if "cap_cmim" in line else 5] in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"), line


def test_generator_refuses_the_nmos_input_version(tmp_path):
    record = json.loads(SIZING.read_text())
    record["opamp"]["version"] = "nmos_input"
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(record))
    with pytest.raises(params.CanardError, match="PMOS-input"):
        netlist.opamp(params.opamp(path))


@pytest.mark.parametrize("edit, cause", [
    (lambda r: r["opamp"]["devices"].pop("tail"), "missing key opamp.devices.tail"),
    (lambda r: r["opamp"]["devices"]["sink"].update(ng=0), "ng = 0 is not a positive integer"),
    (lambda r: r["opamp"]["boosters"]["pcasc"]["devices"]["input"].update(current_ua="82"), "is not a positive number"),
    (lambda r: r["opamp"]["devices"]["input"].update(w_um=300.0), "fingers of 15 um"),
])
def test_garbled_sizing_result_fails(tmp_path, edit, cause):
    record = json.loads(SIZING.read_text())
    edit(record)
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(record))
    with pytest.raises(params.CanardError, match=cause):
        params.opamp(path)


# the bench's own logic

@pytest.mark.parametrize("order", [("neg", "mid", "pos"), ("pos", "mid", "neg")])
def test_least_t0_in_either_order(order):
    values = dict(zip((f"{label}_t0_db" for label in order), (67.4, 73.9, 67.3)))
    assert bench.least(values) == (order[2], 67.3)


def test_missing_or_garbled_output_fails(cell):
    stack = bench.devices(cell)
    with pytest.raises(bench.BenchError, match="printed no neg_out_p"):
        bench.parse("mid_t0_db = 70\n", stack, "log")
    with pytest.raises(bench.BenchError, match="is not a number"):
        bench.parse("neg_t0_db = nan(ind)\n", stack, "log")


def test_a_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(".subckt opamp vdd vss inp inn outp outn ibias\n.ends opamp\n")
    with pytest.raises(bench.BenchError, match="has ports"):
        bench.devices(path)


def test_a_run_that_fails_in_ngspice_names_its_log(cell, ibias, tmp_path):
    need_tools("ngspice")
    broken = tmp_path / "opamp.spice"
    broken.write_text(cell.read_text().replace("sg13_lv_nmos w=10u l=1u ng=2", "sg13_lv_nokit w=10u l=1u ng=2", 1))
    with pytest.raises(bench.BenchError, match="opamp_loop.log"):
        bench.run(broken, SIZING, bench.corner_of("tt", LIMITS), ibias, tmp_path / "run")


def test_a_run_with_no_operating_point_fails(cell, ibias, tmp_path):
    """Two sources that hold one node at 1 V and at 2 V, and no gmin or source stepping: there is no
    operating point, and ngspice's failure, not a figure, is the outcome."""
    need_tools("ngspice")
    with pytest.raises(bench.BenchError, match="singular matrix.*opamp_loop.log"):
        bench.run(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, tmp_path / "run",
                  extra="\nvbad1 clash 0 1\nvbad2 clash 0 2\n.options gminsteps=0 srcsteps=0")


# against a hand value and the model

def test_outputs_sit_at_the_swing_ends(tt):
    swing = json.loads(SIZING.read_text())["swing_v"]
    assert tt["pos_out_p"] - tt["pos_out_n"] == pytest.approx(swing, abs=2e-3)
    assert tt["neg_out_p"] - tt["neg_out_n"] == pytest.approx(-swing, abs=2e-3)
    assert abs(tt["mid_out_p"] - tt["mid_out_n"]) < 1e-3


def test_a_resistive_load_lowers_t0_by_its_hand_value(tt, cell, ibias, tmp_path):
    """A differential resistor equal to the opamp's own output conductance (gm beta / T0 a side, from the
    unloaded run) halves T0 at zero output: 6.02 dB."""
    need_tools("ngspice")
    beta = json.loads(SIZING.read_text())["corners"]["tt"]["beta"]
    t0 = 10 ** (tt["mid_t0_db"] / 20)
    g_out = tt["mid_gm_input_us"] * 1e-6 * beta / t0
    resistor = 2 / g_out
    loaded = bench.run(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, tmp_path / "loaded",
                       extra=f"\nrload outp outn {resistor:.6e}")
    assert loaded["mid_t0_db"] == pytest.approx(tt["mid_t0_db"] - 20 * math.log10(2), abs=0.3)


def test_t0_near_the_sizing_models_at_tt(tt):
    """The cell's own bias and common-mode loops against the model's ideal ones: within 3 dB at tt."""
    model = json.loads(SIZING.read_text())["corners"]["tt"]["t0_db"]
    assert tt["mid_t0_db"] == pytest.approx(model["0"], abs=3.0)
    assert tt["pos_t0_db"] == pytest.approx(model["+swing"], abs=3.0)


# the start-up and common-mode loop benches

import opamp_cmloop as cmloop  # noqa: E402
import opamp_startup as startup  # noqa: E402


def _reference(**changes):
    values = {f"mid_v_{node}": 0.5 for node in bench.NODES}
    values.update(mid_out_p=0.6, mid_out_n=0.6)
    values.update(changes)
    return values


def _end(**changes):
    values = {f"end_{node}": 0.5 for node in bench.NODES}
    values.update(end_outp=0.6, end_outn=0.6)
    values.update(changes)
    return values


@pytest.mark.parametrize("order", [("q_p", "gp_n"), ("gp_n", "q_p")])
def test_startup_picks_the_node_furthest_off_in_either_order(order):
    end = _end(**{f"end_{order[0]}": 0.5 + 0.012, f"end_{order[1]}": 0.5 - 0.015})
    differences, worst = startup.compare(end, _reference())
    assert worst[0] == order[1] and worst[1] == pytest.approx(-15.0)
    assert differences[order[0]] == pytest.approx(12.0)


def test_startup_output_common_mode_is_compared():
    differences, worst = startup.compare(_end(end_outp=0.63, end_outn=0.61), _reference())
    assert worst == ("output_cm", pytest.approx(20.0))


@pytest.mark.parametrize("value, fails", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_startup_bound_just_past(value, fails):
    assert (startup.verdict("f_p", value, "tt") is not None) is fails


def test_startup_output_missing_or_garbled_fails():
    log = "\n".join(f"end_{node} = 0.5" for node in bench.NODES) + "\nend_outp = 0.6\nend_supply = -1.3e-3\n"
    with pytest.raises(bench.BenchError, match="printed no end_outn"):
        startup.parse(log, "log")
    with pytest.raises(bench.BenchError, match="is not a number"):
        startup.parse(log + "end_outn = failed\n", "log")
    assert startup.parse(log + "end_outn = 0.61\n", "log")["end_outn"] == 0.61


def test_cmloop_margin_is_180_plus_the_phase_at_crossing():
    values = cmloop.parse("t0_db = 24.4\nugf_hz = 3.2e7\nphase_deg = -109.0\n", "log")
    assert values == {"t0_db": 24.4, "ugf_hz": 3.2e7, "margin_deg": pytest.approx(71.0)}


def test_cmloop_without_a_crossing_or_garbled_fails():
    with pytest.raises(bench.BenchError, match="no ugf_hz"):
        cmloop.parse("t0_db = -3\n", "log")
    with pytest.raises(bench.BenchError, match="is not a number"):
        cmloop.parse("t0_db = 24.4\nugf_hz = failed\nphase_deg = -109\n", "log")


def test_cmloop_opens_each_loop_at_both_sides_gates(cell):
    for name, (node, _) in cmloop.LOOPS.items():
        text, found = cmloop.broken_cell(cell, name)
        assert found == node and text.count(" probe_gate ") == 4   # two gates and the two probe sources
    broken = cell.parent / "no_controlled.spice"
    broken.write_text(cell.read_text().replace("XMsource_cm_p", "XMsource_x_p"))
    with pytest.raises(bench.BenchError, match="1 devices match"):
        cmloop.broken_cell(broken, "main")


def test_static_t0_against_a_hand_value():
    """A 0.38 V step that the closed loop follows to 1e-4 short: A beta_R = 9999 with the resistive
    network's 1/2, so A = 19998 and T0 = A 0.46 = 9199, 79.27 dB."""
    values = {"mid_out_p": 0.6, "mid_out_n": 0.6, "pos_out_p": 0.6 + 0.19 * (1 - 1e-4), "pos_out_n": 0.6 - 0.19 * (1 - 1e-4)}
    assert bench.static_t0(values, 0.38, 0.46) == pytest.approx(20 * math.log10(9999 * 0.46 / 0.5), abs=1e-6)


@pytest.mark.parametrize("change", [0.38, 0.39, -0.38])
def test_static_error_that_is_no_gain_fails(change):
    values = {"mid_out_p": 0.6, "mid_out_n": 0.6, "pos_out_p": 0.6 + change / 2, "pos_out_n": 0.6 - change / 2}
    with pytest.raises(bench.BenchError, match="static error"):
        bench.static_t0(values, 0.38, 0.46)


def test_static_t0_agrees_with_the_probe_at_tt(tt):
    """The second simulation at tt: T0 from the closed loop's static error between zero output and the
    positive end, against the double injection at that end, within 1 dB."""
    record = json.loads(SIZING.read_text())
    static = bench.static_t0(tt, record["swing_v"], record["corners"]["tt"]["beta"])
    assert static == pytest.approx(tt["pos_t0_db"], abs=1.0)


def test_supply_split_leaves_the_rest_to_the_bias_network():
    values = {f"mid_id_{name.lower()}_ua": 10.0 for devices in bench.BRANCHES.values() for name in devices}
    values["mid_supply_ua"] = 250.0
    split = bench.split(values)
    assert split["main"] == 50.0 and split["booster_pcasc"] == 40.0
    assert split["bias"] == pytest.approx(250.0 - 10.0 * sum(len(d) for d in bench.BRANCHES.values()))


@pytest.mark.parametrize("clocked, fails", [(1.0199, False), (0.9801, False), (1.0201, True), (0.9799, True)])
def test_clocked_supply_bound_just_past(clocked, fails):
    difference = startup.supply_difference(clocked, 1.0)
    assert (startup.supply_verdict(difference, "tt") is not None) is fails


import opamp_settle as settle  # noqa: E402


def test_settle_errors_are_the_transient_less_the_settled_level():
    values = {"start": -0.38, "settled": 0.38, "at_32ns": 0.3799, "at_40ns": 0.38002, "cm_32ns": 0.6, "cm_40ns": 0.6}
    assert settle.errors(values) == {32: pytest.approx(-100.0), 40: pytest.approx(20.0)}


def test_settle_cases_step_between_the_swing_ends(cell, ibias):
    need_tools("ngspice")
    swing = json.loads(SIZING.read_text())["swing_v"]
    _, levels = settle.deck(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, "to_pos")
    # each side's input moves by half the swing the other way, so the differential output moves by the swing
    assert levels["p"][1] - levels["p"][0] == pytest.approx(-swing, abs=1e-9)
    assert levels["n"][1] - levels["n"][0] == pytest.approx(swing, abs=1e-9)


def test_settle_output_missing_or_garbled_fails():
    log = "start = -0.38\nat_32ns = 0.37\nat_40ns = 0.38\ncm_32ns = 0.6\ncm_40ns = 0.6\n"
    with pytest.raises(bench.BenchError, match="printed no settled"):
        settle.parse(log, "log")
    with pytest.raises(bench.BenchError, match="is not a number"):
        settle.parse(log + "settled = failed\n", "log")


def test_settle_case_with_no_step_holds_its_level(cell, ibias, tmp_path, monkeypatch):
    """The hand value of a case whose input does not step is no error: the bench's switching at T0
    alone must leave the output within 1 uV of its level by 32 ns."""
    need_tools("ngspice")
    monkeypatch.setitem(settle.CASES, "hold", (-1, -1))
    values = settle.run(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, "hold", tmp_path)
    assert abs(values["settled"] - values["start"]) < 1e-6
    assert abs(settle.errors(values)[32]) < 1.0


def _watched(high=0.9, low=0.1, supply=(-1.30e-3, -1.25e-3, -1.35e-3)):
    values = {f"{edge}_{k}": value for k in range(len(settle.WATCHED)) for edge, value in (("high", high), ("low", low))}
    values.update(supply_dc=supply[0], supply_high=supply[1], supply_low=supply[2])
    return values


@pytest.mark.parametrize("high, low, broken", [(1.179, 0.0, False), (1.181, 0.0, True), (0.9, -0.099, False),
                                               (0.9, -0.101, True)])
def test_settle_run_outside_the_rails_is_broken(high, low, broken):
    assert (settle.broken(_watched(high=high, low=low), 1.08) is not None) is broken


@pytest.mark.parametrize("moved, broken", [(0.099, False), (0.101, True), (-0.099, False), (-0.101, True)])
def test_settle_run_whose_supply_moves_is_broken(moved, broken):
    dc = -1.3e-3
    values = _watched(supply=(dc, dc * (1 + moved), dc))
    assert (settle.broken(values, 1.08) is not None) is broken


@pytest.mark.parametrize("difference, fails", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_settle_method_bound_just_past(difference, fails):
    verdict = settle.method_verdict({32: 100.0 + difference}, {32: 100.0}, "to_pos", "ss_hot")
    assert (verdict is not None) is fails
