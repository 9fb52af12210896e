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


def test_static_a0_against_a_hand_value():
    """The output moves by 0.38 V while the error across the gates moves by -19 uV: A = 20000, 86.02 dB;
    with the network's T0 7 dB under A0 at zero output, T0 = 79.02 dB."""
    values = {"mid_out_p": 0.6, "mid_out_n": 0.6, "pos_out_p": 0.79, "pos_out_n": 0.41, "mid_error_uv": 1.0,
              "pos_error_uv": -18.0, "mid_t0_db": 80.0, "mid_a0_db": 87.0}
    assert bench.static_a0(values) == pytest.approx(20 * math.log10(20000), abs=1e-9)
    assert bench.static_t0(values) == pytest.approx(20 * math.log10(20000) - 7.0, abs=1e-9)


@pytest.mark.parametrize("pos_error_uv, fails", [(1.0, True), (5.0, True), (0.999, False)])
def test_static_error_that_is_no_gain_fails(pos_error_uv, fails):
    """An error that does not move against the output (no move, or the same way) is no gain; one just
    past that, a move of -1 nV, is a gain."""
    values = {"mid_out_p": 0.6, "mid_out_n": 0.6, "pos_out_p": 0.79, "pos_out_n": 0.41, "mid_error_uv": 1.0,
              "pos_error_uv": pos_error_uv}
    if not fails:
        assert bench.static_a0(values) == pytest.approx(20 * math.log10(0.38 / 1e-9), abs=1e-3)
        return
    with pytest.raises(bench.BenchError, match="no gain"):
        bench.static_a0(values)


def test_static_a0_agrees_with_the_probe_at_tt(tt):
    """The second simulation at tt: the gain from the closed loop's static error between zero output and
    the positive end, a mean over that half of the swing, lies within 1 dB of the double injection's at
    both points, and so does T0."""
    static = bench.static_a0(tt)
    for point in ("mid", "pos"):
        assert static == pytest.approx(tt[f"{point}_a0_db"], abs=1.0)
    assert bench.static_t0(tt) == pytest.approx(tt["pos_t0_db"], abs=1.0)


def test_loop_crossing_and_margin_are_printed_at_each_point(tt):
    """The loop's unity-gain frequency lies near gm / (2 pi C) of its input pair over the load, and the
    margin is 180 degrees plus the phase there."""
    for point, _ in bench.POINTS:
        assert 10e6 < tt[f"{point}_ugf_hz"] < 300e6
        assert tt[f"{point}_margin_deg"] == pytest.approx(180 + tt[f"{point}_phase_deg"])
        assert 45 < tt[f"{point}_margin_deg"] < 120


def test_a0_lies_over_t0_by_the_networks_feedback_factor(tt):
    """Hand value: T0 = A0 beta, with beta = Cf over the summing node's whole capacitance, about 0.46
    (-6.8 dB) on the sizing result's capacitors and the input pair's gate. The double injection's T0 lies
    further under A0 by the share of the injected current that the opamp's input takes (about 0.9 dB at
    tt at 100 Hz, where the voltage injection alone reads A0 beta), so the bound is 1 dB: a factor of 2
    (6 dB) fails."""
    record = json.loads(SIZING.read_text())
    beta_db = 20 * math.log10(record["corners"]["tt"]["beta"])
    assert tt["mid_t0_db"] - tt["mid_a0_db"] == pytest.approx(beta_db, abs=1.0)


def test_the_extracted_array_takes_the_networks_capacitors(tmp_path):
    """With the array's netlist the network holds its instance on the summing nodes, inputs and outputs
    and no capacitor of its own but the load; an array with other ports or no MIM fails."""
    array = tmp_path / "cap_array.spice"
    array.write_text(".subckt cap_array sum_p sum_n cs1_p cs2_p cf_p cs1_n cs2_n cf_n vss\n"
                     "X0 sum_p cs1_p cap_cmim l=11u w=11u\n.ends\n")
    caps = {"cs": 2e-12, "cf": 2e-12, "cp": 2e-13, "cl": 2e-12}
    text = bench.network(caps, {"p": 0.1, "n": 0.1}, array)
    assert "xarray x_p x_n in_p in_p outp in_n in_n outn 0 cap_array" in text
    assert [line.split()[0] for line in text.splitlines() if line[:1] == "c"] == ["cl_p", "cl_n"]
    array.write_text(".subckt cap_array sum_p sum_n cs1_p cs2_p cf_p cs1_n cs2_n vss\nX0 sum_p cs1_p cap_cmim\n.ends\n")
    with pytest.raises(bench.BenchError, match="has ports"):
        bench.network(caps, {"p": 0.1, "n": 0.1}, array)
    array.write_text(".subckt cap_array sum_p sum_n cs1_p cs2_p cf_p cs1_n cs2_n cf_n vss\nC0 sum_p cs1_p 1p\n.ends\n")
    with pytest.raises(bench.BenchError, match="no cap_cmim"):
        bench.network(caps, {"p": 0.1, "n": 0.1}, array)
    with pytest.raises(bench.CanardError, match="No such file"):
        bench.network(caps, {"p": 0.1, "n": 0.1}, tmp_path / "missing.spice")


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
    log += "".join(f"{name} = {value}\n" for name, value in _watched().items())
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


# the clocked start of a settling case

@pytest.mark.parametrize("diff_uv, cm_mv, fails", [(29.9, 0.0, False), (-29.9, 4.99, False), (30.1, 0.0, True),
                                                   (-30.1, 0.0, True), (0.0, 5.01, True), (0.0, -5.01, True)])
def test_clocked_start_bounds_just_past(diff_uv, cm_mv, fails):
    servo = {"at_32ns": 0.38, "at_40ns": 0.38, "cm_32ns": 0.6, "cm_40ns": 0.6}
    clocked = {"at_32ns": 0.38, "at_40ns": 0.38 + diff_uv * 1e-6, "cm_32ns": 0.6, "cm_40ns": 0.6 + cm_mv * 1e-3}
    differences = settle.start_differences(servo, clocked)
    assert differences[40] == (pytest.approx(diff_uv), pytest.approx(cm_mv))
    assert (settle.start_verdict(differences, "to_neg", "ss_hot") is not None) is fails


@pytest.mark.parametrize("order", [(12.0, -40.0), (-40.0, 12.0)])
def test_clocked_start_fails_on_either_time(order):
    """The verdict looks at both times, whichever of them is off."""
    servo = {"at_32ns": 0.38, "at_40ns": 0.38, "cm_32ns": 0.6, "cm_40ns": 0.6}
    clocked = {"at_32ns": 0.38 + order[0] * 1e-6, "at_40ns": 0.38 + order[1] * 1e-6, "cm_32ns": 0.6, "cm_40ns": 0.6}
    verdict = settle.start_verdict(settle.start_differences(servo, clocked), "to_neg", "ss_hot")
    assert verdict is not None and f"at {32 if order[0] == -40.0 else 40} ns" in verdict


def test_clocked_start_reads_the_networks_nodes_from_the_servos_state():
    """The inputs, the summing nodes, the outputs and the array's inner nodes, not the opamp's, the
    supply's or the clocks'."""
    state = settle.start_state(CASES / "opamp" / "servo_start.ic")
    assert state == {"x_p": 0.186837, "outp": 0.733534, "x_n": 0.186875, "outn": 0.353619, "xarray.x2.1": 0.186875,
                     "in_n": 0.003839}


def test_clocked_start_state_missing_garbled_or_short_fails(tmp_path):
    text = (CASES / "opamp" / "servo_start.ic").read_text()
    with pytest.raises(bench.BenchError, match="No such file"):
        settle.start_state(tmp_path / "none.ic")
    (tmp_path / "garbled.ic").write_text(text + ".ic v(x_q) 0.1\n")
    with pytest.raises(bench.BenchError, match="cannot read the line"):
        settle.start_state(tmp_path / "garbled.ic")
    (tmp_path / "nan.ic").write_text(text.replace("0.353619", "high"))
    with pytest.raises(bench.BenchError, match="high is not a number"):
        settle.start_state(tmp_path / "nan.ic")
    (tmp_path / "short.ic").write_text(text.replace(".ic v(outn) = 0.353619\n", ""))
    with pytest.raises(bench.BenchError, match="no outn"):
        settle.start_state(tmp_path / "short.ic")


def test_clocked_deck_starts_from_the_servos_charges_after_40_periods(cell, ibias):
    initial = {"x_p": 0.18, "x_n": 0.181, "outp": 0.4, "outn": 0.8}
    text = settle.clocked_deck(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, "to_pos", initial)
    assert ".ic v(x_p)=0.180000000 v(x_n)=0.181000000 v(outp)=0.400000000 v(outn)=0.800000000" in text
    assert " uic" in text and "servo" not in text.lower().split(".control")[1]
    # the case's amplify phase starts where a phi2 phase does, 40 periods after the ramp
    assert settle.CLOCKED_T0_S == pytest.approx(4.2e-6)
    assert (settle.CLOCKED_T0_S - settle.PHI2_DELAY_S) / settle.PERIOD_S == pytest.approx(52)
    assert f"meas tran at_32ns find d at={settle.CLOCKED_T0_S + 32e-9:g}" in text


def test_clocked_output_missing_fails():
    log = "\n".join(f"{name} = 0.1" for name in ["at_32ns", "at_40ns", "cm_32ns", "cm_40ns", "supply_dc", "supply_high"])
    with pytest.raises(bench.BenchError, match="printed no"):
        settle.parse(log, "log", clocked=True)


# the second simulation of the common-mode loops, the start-up's A0, the noise bench

def test_cmloop_second_simulation_agrees_with_the_probe_at_tt(cell, ibias, tmp_path):
    """The closed loop's common-mode response to an injected current against the same with the control
    node shorted gives 1 + T; it lies within 0.5 dB of the double injection for each loop at tt."""
    need_tools("ngspice")
    corner = bench.corner_of("tt", LIMITS)
    for name in cmloop.LOOPS:
        probe = cmloop.run(cell, SIZING, corner, ibias, name, tmp_path / name)["t0_db"]
        second = cmloop.run_second(cell, SIZING, corner, ibias, name, tmp_path / f"{name}_second")
        assert second == pytest.approx(probe, abs=0.5), name


def test_cmloop_injection_needs_the_held_nodes(cell):
    text = cmloop.injected_cell(cell, "booster_p")
    assert "iinject_0 0 q_p dc 0 ac 0" in text and "cshort_cm bp_cm 0 1e-21" in text
    broken = cell.parent / "no_q.spice"
    broken.write_text(cell.read_text().replace(" q_n ", " qq_n "))
    with pytest.raises(bench.BenchError, match="no node q_n"):
        cmloop.injected_cell(broken, "booster_p")


def test_startup_seeds_every_internal_node(cell):
    nets = startup.internal_nets(cell)
    assert {"f_p", "q_n", "gn_p", "vocm", "bn_cm", "cr_top_p"} <= set(nets)
    assert not set(nets) & set(bench.PORTS)
    end = {f"state_{net}": 0.25 for net in nets}
    end.update(end_outp=0.6, end_outn=0.61, end_cmfb=0.5)
    line = startup.seeded(end)
    assert line.startswith("\n.nodeset ") and "v(xdut.f_p)=0.250000" in line and "v(outn)=0.610000" in line
    assert line.count("=") == len(nets) + 3


@pytest.mark.parametrize("difference, fails", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_startup_a0_bound_just_past(difference, fails):
    assert (startup.a0_verdict(difference, "ss_hot") is not None) is fails


import opamp_noise as noise  # noqa: E402


def test_noise_referred_to_the_input_against_a_hand_value():
    """200 uV at the output over a closed-loop gain of 2 is 100 uV at the input; 20 nV/sqrt(Hz) at the
    output with a feedback factor of 0.47 is 9.4 nV/sqrt(Hz) at the opamp's input."""
    values = {"beta": 0.47, "density_hz": 1e7, "density": 20e-9, "total_v": 200e-6, "above_v": 180e-6}
    out = noise.referred(values, 2.0)
    assert out == {"amplify_uv": pytest.approx(100.0), "amplify_above_1mhz_uv": pytest.approx(90.0),
                   "input_density_nv": pytest.approx(9.4)}
    with pytest.raises(bench.BenchError, match="refer no noise"):
        noise.referred(values, 0.0)


def test_noise_output_missing_garbled_or_off_its_point_fails():
    log = "beta = 0.47\ndensity_hz = 1e7\ndensity = 2e-8\ntotal_v = 2e-4\n"
    with pytest.raises(bench.BenchError, match="0 values of above_v"):
        noise.parse(log, "log")
    with pytest.raises(bench.BenchError, match="is not a number"):
        noise.parse(log + "above_v = failed\n", "log")
    with pytest.raises(bench.BenchError, match="not 1e\\+07"):
        noise.parse(log.replace("density_hz = 1e7", "density_hz = 1.1e7") + "above_v = 1.8e-4\n", "log")


def test_noise_of_the_amplify_phase_near_the_sizing_models_at_tt(cell, ibias, tmp_path):
    """The model takes the main devices' thermal noise from the tables; the bench adds the boosters',
    the loops' and the bias network's, and the kit's flicker noise. Above 1 MHz the bench lies within
    a third over the model, so a factor of 2 either way fails."""
    need_tools("ngspice")
    values = noise.run(cell, SIZING, bench.corner_of("tt", LIMITS), ibias, tmp_path)
    figures = json.loads(SIZING.read_text())["corners"]["tt"]
    out = noise.referred(values, figures["gain"])
    assert figures["amplify_uv"] <= out["amplify_above_1mhz_uv"] <= figures["amplify_uv"] * 4 / 3


@pytest.mark.parametrize("length, invalid", [("0.065u", True), ("0.129u", True), ("0.13u", False)])
def test_input_pair_length_halved_is_an_invalid_run(cell, tmp_path, length, invalid):
    """R15: the chosen pair's 0.13 um halved is 65 nm, outside the kit, so the bench refuses the run as
    invalid instead of reporting a T0 from a model outside its range; the kit's shortest length runs."""
    halved = tmp_path / "opamp.spice"
    halved.write_text(cell.read_text().replace("l=0.13u ng=20", f"l={length} ng=20"))
    assert halved.read_text().count(f"l={length} ng=20") >= 2
    if invalid:
        with pytest.raises(bench.BenchError, match="XMinput_p has L = .* the run is invalid"):
            bench.kinds(halved)
    else:
        assert bench.kinds(halved)["XMinput_p"] == "pmos"


def test_a_device_without_a_readable_length_fails(cell, tmp_path):
    garbled = tmp_path / "opamp.spice"
    garbled.write_text(cell.read_text().replace("l=0.13u ng=20", "l=short ng=20", 1))
    with pytest.raises(bench.BenchError, match="has no length in um"):
        bench.kinds(garbled)
