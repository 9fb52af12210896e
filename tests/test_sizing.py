import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from canard import CanardError
from canard.sizing import netcheck, opamp, spec, stage, study
from canard.sizing.spec import Role
from conftest import CASES, ROOT, need_tools, pdk_root

GMID = ROOT / "build" / "gmid"
ONE_CANDIDATE = {"versions": '["nmos_input"]', "input_gm_id": "[18]", "input_l_um": "[0.13]", "source_gm_id": "[18]"}


@pytest.fixture(scope="module")
def tables():
    return opamp.Tables(GMID)


@pytest.fixture(scope="module")
def specification():
    return spec.specification()


@pytest.fixture(scope="module")
def design():
    return spec.design()


@pytest.fixture(scope="module")
def judged(specification, design, tables):
    """One candidate of the default design file, judged at every corner."""
    work = study.Study(specification, design, tables)
    array, _ = work.capacitors()
    return work, array, work.candidate("nmos_input", 18, 0.13, 18, array)


@pytest.fixture(scope="module")
def chosen(specification, design, tables):
    """The default design file's choice, the PMOS-input version at the study's first array."""
    work = study.Study(specification, design, tables)
    array, _ = work.capacitors()
    return work, array, work.candidate("pmos_input", 18, 0.13, 18, array, 1.0)


def design_text(**changes):
    text = (ROOT / "spec" / "stage.toml").read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
        assert count == 1, key
    return text


# stage formulas against hand values

def test_realised_gain_against_hand_value():
    assert stage.realised_gain(1e-12, 1e-12, 0.2e-12, 1000) == pytest.approx(2 / (1 + 2.2 / 1000), rel=1e-12)


def test_dropping_cp_changes_the_gain_by_its_hand_value():
    with_cp = stage.realised_gain(1e-12, 1e-12, 0.2e-12, 1000)
    without = stage.realised_gain(1e-12, 1e-12, 0.0, 1000)
    assert without - with_cp == pytest.approx(2 / (1 + 2.0 / 1000) - 2 / (1 + 2.2 / 1000), rel=1e-9)
    assert without - with_cp == pytest.approx(3.98e-4, rel=1e-2)


def test_dac_step_and_residues_against_hand_values():
    step = stage.dac_step(0.6, 1e-12, 1e-12)
    assert step == pytest.approx(0.3)
    gain = stage.realised_gain(1e-12, 1e-12, 0.2e-12, 1000)
    assert stage.residue_step(gain, step, 1) == pytest.approx(0.3 * 2 / 1.0022)
    assert stage.residue_step(gain, step, -1) == pytest.approx(-0.3 * 2 / 1.0022)
    assert stage.residue_step(gain, step, 0) == 0
    # fragments of unequal halves, so that a swapped Cs_i would show
    assert stage.fragment_step(0.6, 0.25e-12, 1e-12) == pytest.approx(0.15)
    assert stage.fragment_step(0.6, 0.75e-12, 1e-12) == pytest.approx(0.45)


def test_feedback_factor_and_sampled_noise_against_hand_values():
    assert stage.feedback_factor(1e-12, 1e-12, 0.2e-12) == pytest.approx(1 / 2.2)
    # 2kT/C at 27 C on 1 pF a side: 2 x 1.380649e-23 x 300.15 / 1e-12
    assert stage.sampled_noise(0.5e-12, 0.5e-12, 27) == pytest.approx(8.288e-9, rel=1e-3)


def test_mim_model_is_the_kits():
    typ, wcs, bcs = (stage.mim(c) for c in ("typ", "wcs", "bcs"))
    assert typ.unit(10.8) == pytest.approx(176.688e-15, rel=1e-9)   # 1.5 fF/um2 x 116.64 + 0.04 fF/um x 43.2
    assert wcs.unit(10.8) - typ.unit(10.8) == pytest.approx(0.1 * 1.5e-15 * 116.64, rel=1e-9)
    assert typ.unit(10.8) - bcs.unit(10.8) == pytest.approx(0.1 * 1.5e-15 * 116.64, rel=1e-9)
    assert typ.sigma_unit == 0.01
    assert typ.side_for(typ.unit(10.8)) == pytest.approx(10.8)


def test_ratio_sigma_against_hand_value():
    # 1 % x sqrt(1/(8 x 116.64) + 1/(8 x 116.64)), the figure of the drawn 4/4/8 array at 10.8 um
    assert stage.ratio_sigma_pct(8, 8, 116.64, 0.01) == pytest.approx(0.0463, abs=1e-4)


def test_array_counts_and_unit():
    array = stage.size_array(3.4e-12, 12.0, 0.1)
    assert (array.n_cs1, array.n_cs2, array.n_cf) == (4, 4, 8)
    assert stage.mim("typ").unit(array.unit_um) * 16 >= 3.4e-12
    assert stage.mim("typ").unit(array.unit_um - 0.1) * 16 < 3.4e-12


def test_array_unit_is_never_below_the_kit_minimum():
    assert stage.size_array(1e-15, 12.0, 0.005).unit_um == pytest.approx(1.14)
    with pytest.raises(CanardError, match="under the kit's smallest"):
        stage.size_array(1e-12, 1.135, 0.005)


def test_array_count_grows_just_past_the_largest_unit():
    fits = 16 * stage.mim("typ").unit(12.0)
    assert stage.size_array(fits, 12.0, 0.1).n_cs1 == 4
    assert stage.size_array(fits * 1.001, 12.0, 0.1).n_cs1 == 5


def test_array_meets_the_mismatch_area():
    array = stage.size_array(1e-15, 12.0, 0.1, min_area_um2=450.0)
    assert 2 * array.n_cs1 * array.unit_um ** 2 >= 450.0
    assert stage.ratio_sigma_pct(2 * array.n_cs1, array.n_cf, array.unit_um ** 2, 0.01) <= 0.2 / 3


# the worst corner, in both orders

@pytest.mark.parametrize("values, sense, expect", [
    ({"tt": 70.0, "ss_hot": 65.0}, "min", ("ss_hot", 65.0)),
    ({"ss_hot": 65.0, "tt": 70.0}, "min", ("ss_hot", 65.0)),
    ({"tt": 0.01, "ss_hot": 0.02}, "max", ("ss_hot", 0.02)),
    ({"ss_hot": 0.02, "tt": 0.01}, "max", ("ss_hot", 0.02)),
])
def test_worst_corner_in_either_order(values, sense, expect):
    assert study.worst(values, sense) == expect


def test_worst_of_nothing_fails():
    with pytest.raises(CanardError, match="no value"):
        study.worst({}, "min")


# the small-signal network against hand values

def single_pole(gm=1e-3, g_out=1e-6, cs=1e-12, cf=1e-12, cp=0.0, c_load=1e-12):
    """A transconductor gm with output conductance g_out in the feedback network: nodes x and o only."""
    G, C = np.zeros((opamp.NODES, opamp.NODES)), np.zeros((opamp.NODES, opamp.NODES))
    G[opamp.O, opamp.X] += gm
    G[opamp.O, opamp.O] += g_out
    for node in (opamp.F, opamp.Q, opamp.GN, opamp.GP):
        G[node, node], C[node, node] = 1.0, 1e-15
    opamp._stamp_cap(C, opamp.X, None, cs + cp)
    opamp._stamp_cap(C, opamp.X, opamp.O, cf)
    opamp._stamp_cap(C, opamp.O, None, c_load)
    return opamp.Network(G, C, cs, gm, opamp.O, [(opamp.O, None, 4e-24)])


def test_loop_gain_of_a_single_pole_network_against_hand_value():
    net = single_pole()
    t0, ugf, margin = opamp.loop_figures(net)
    beta = 1 / 2
    assert t0 == pytest.approx(1e-3 / 1e-6 * beta, rel=1e-3)
    # the output sees C_load plus Cf in series with Cs: 1.5 pF; loop unity gain beta gm / C
    assert ugf == pytest.approx(beta * 1e-3 / 1.5e-12 / (2 * math.pi), rel=0.02)
    assert margin == pytest.approx(90, abs=3)


def test_step_error_of_a_single_pole_network_against_hand_value():
    net = single_pole()
    tau = 1.5e-12 / (0.5 * 1e-3)
    errors, per_volt, _ = opamp.step_error(net, [3 * tau, 6 * tau])
    # settles to -Cs/Cf / (1 + 1/T0) per volt; at t = 0+ the capacitive divider puts the output at
    # +1/3 per volt (Cs = Cf = C_load), so the error starts at 4/3 of the final value and decays with tau
    assert per_volt == pytest.approx(-1 / (1 + 2 / 1000), rel=1e-6)
    assert errors[0] == pytest.approx(4 / 3 * math.exp(-3), rel=0.02)
    assert errors[1] == pytest.approx(4 / 3 * math.exp(-6), rel=0.02)


def test_output_noise_of_a_single_pole_network_against_hand_value():
    net = single_pole()
    # a current noise S at the output: S/gm2 input-referred, times (1/beta)^2, over pi/2 times the loop's bandwidth
    bandwidth = 0.5 * 1e-3 / 1.5e-12 / (2 * math.pi)
    hand = 4e-24 / 1e-6 * 4 * math.pi / 2 * bandwidth
    assert opamp.output_noise(net) == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("order", [(1e-6, 1e-5), (1e-5, 1e-6)])
def test_the_weaker_half_sets_the_combined_loop_gain(order):
    """Two half circuits whose output conductances differ tenfold, in both orders: with the common mode
    held, the differential output sees the mean of the two conductances, so T0 is gm beta over that mean
    (91 here) and not the mean of the halves' T0 (275)."""
    first, second = (single_pole(g_out=g) for g in order)
    halves = [opamp.loop_figures(net)[0] for net in (first, second)]
    assert sorted(halves) == pytest.approx([50, 500], rel=1e-3)
    combined = opamp.loop_figures(opamp.differential(first, second, 1e-3))[0]
    assert combined == pytest.approx(1e-3 * 0.5 / ((order[0] + order[1]) / 2), rel=1e-3)
    assert combined < 2 * min(halves)


def test_differential_network_of_equal_halves_is_the_half_circuit():
    half = single_pole()
    net = opamp.differential(half, single_pole(), 1e-3)
    assert opamp.loop_figures(net)[0] == pytest.approx(opamp.loop_figures(half)[0], rel=1e-6)
    errors, per_volt, _ = opamp.step_error(net, [1e-9])
    assert per_volt == pytest.approx(opamp.step_error(half, [1e-9])[1], rel=1e-6)
    assert errors[0] == pytest.approx(opamp.step_error(half, [1e-9])[0][0], rel=1e-3)


def test_booster_current_share_at_its_fold_node_against_hand_value():
    op = {"sink": {"gds": 30e-6}, "input": {"gds": 10e-6}, "ncasc": {"gm": 300e-6, "gds": 20e-6}}
    assert opamp.fold_share("pmos_input", op) == pytest.approx(320 / 360, rel=1e-12)
    op = {"source": {"gds": 30e-6}, "input": {"gds": 10e-6}, "pcasc": {"gm": 300e-6, "gds": 20e-6}}
    assert opamp.fold_share("nmos_input", op) == pytest.approx(320 / 360, rel=1e-12)
    assert opamp.fold_share("nmos_input", {"source": {"gds": 30e-6}, "input": {"gds": 10e-6}}) == 1.0


def test_expm_against_the_exponential_of_a_diagonal():
    a = np.diag([-1.0, -50.0, -2e3])
    assert np.allclose(opamp.expm(a * 0.01), np.diag(np.exp(np.diag(a) * 0.01)), rtol=1e-10, atol=1e-300)


# the opamp model

def test_t0_against_the_hand_formula(judged):
    work, array, candidate = judged
    figures = candidate["corners"]["ss_hot"]
    half = figures["halves"]["mid"]
    op, loads, caps = half["op"], half["loads"], figures["caps"]

    def looking_in(role, g_source, boost):
        casc = op[role]
        return casc["gds"] * g_source / (g_source + casc["gm"] * (1 + boost) + casc["gds"])

    fold_n = op["sink"]["gds"]
    fold_p = op["source"]["gds"] + op["input"]["gds"]
    g_out = looking_in("ncasc", fold_n, loads["ncasc"]["gain"]) + looking_in("pcasc", fold_p, loads["pcasc"]["gain"])
    inp = op["input"]
    beta = caps["cf"] / (caps["cs"] + caps["cf"] + caps["cp_array"] + inp["cgg"])
    hand = op["input"]["gm"] / g_out * beta
    assert half["t0"] == pytest.approx(hand, rel=0.03)


def test_current_sources_keep_the_source_margin(chosen, design):
    work, array, candidate = chosen
    assert design.source_margin == 0.05
    for figures in candidate["corners"].values():
        for case in figures["cases"].values():
            for half in case["halves"].values():
                for role in ("sink", "source"):
                    assert half["op"][role]["vds"] - half["op"][role]["vdsat"] == pytest.approx(0.05, abs=1e-3)


def test_least_t0_is_taken_over_the_common_mode_offsets(chosen, design):
    work, array, candidate = chosen
    figures = candidate["corners"]["ss_hot"]
    assert sorted(figures["t0_cm_db"]) == [-design.cm_error, 0.0, design.cm_error]
    every = [value for case in figures["t0_cm_db"].values() for key, value in case.items() if key in ("mid", "ends")]
    assert figures["t0_min_db"] == pytest.approx(min(every), abs=1e-9)
    assert figures["t0_min_db"] < figures["t0_cm_db"][0.0]["ends"]


@pytest.mark.parametrize("version", ["pmos_input", "nmos_input"])
def test_model_against_a_transistor_netlist_at_ss_hot(chosen, judged, version, tmp_path):
    """The chosen version and the first sizing's NMOS-input version, each as sized, in ngspice with ideal
    common-mode loops: T0 at ss_hot at zero output and at both ends of the swing, with the common mode
    on target and off it, within 1.5 dB of the model."""
    need_tools("ngspice")
    work, array, candidate = chosen if version == "pmos_input" else judged
    checks = work.netlist_check(candidate, tmp_path, corners=("ss_hot",))
    assert {(c["point"], c["shift_v"]) for c in checks} == {(p, s) for p in ("-swing", "0", "+swing")
                                                            for s in candidate["corners"]["ss_hot"]["cases"]}
    for check in checks:
        assert check["netlist_db"] == pytest.approx(check["model_db"], abs=1.5), check
    # the ends are mirror images of one another
    ends = {(c["shift_v"], c["point"]): c["netlist_db"] for c in checks}
    for shift in candidate["corners"]["ss_hot"]["cases"]:
        assert ends[(shift, "-swing")] == pytest.approx(ends[(shift, "+swing")], abs=0.01)


def test_netlist_check_output_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CanardError, match="no t_db"):
        netcheck.parse("tv_db = 60.1\nt_deg = -0.4\n", "log")
    with pytest.raises(CanardError, match="is not a number"):
        netcheck.parse("t_db = sixty\ntv_db = 60.1\nt_deg = -0.4\n", "log")
    with pytest.raises(CanardError, match="no t_db"):
        netcheck.parse("t_db = nan\ntv_db = 60.1\nt_deg = -0.4\n", "log")
    assert netcheck.parse("t_db = 6.0e+01\ntv_db = 60.1\nt_deg = -0.4\n", "log")["t_db"] == 60.0


def test_netlist_check_deck_that_fails_in_ngspice_fails(tmp_path):
    need_tools("ngspice")
    deck = "broken\nx1 d g 0 0 sg13_lv_nokit w=1u l=1u\n.control\nop\nprint t_db\n.endc\n.end\n"
    with pytest.raises(CanardError, match="loop-gain deck"):
        netcheck.run(deck, tmp_path)


def test_supply_current_is_the_sum_of_the_branches(judged, design):
    _, _, candidate = judged
    amp = candidate["amp"]
    branches = 2 * amp.i_in + 2 * amp.i_out
    for booster in amp.boosters.values():
        branches += (2 * booster.i_in + 2 * booster.i_out) * (1 + design.booster_cmfb)
    branches += design.bias_branches * design.bias_branch_ua * 1e-6
    assert candidate["current"] == pytest.approx(branches, rel=1e-12)


def test_current_limit_just_past_the_models_need(chosen, specification, design, tables):
    work, array, candidate = chosen
    need = candidate["current"] * 1e3 / (1 - design.current_margin)
    assert design.current_margin == 0.1
    for bound, feasible in ((need * 1.001, True), (need * 0.999, False)):
        tight = study.Study(replace(specification, supply_ma=bound), design, tables)
        record = tight.judge(candidate["amp"], array, {})
        assert record["feasible"] is feasible
        assert ("supply_current" in record["why"]) is not feasible


def test_current_margin_just_past(chosen, specification, design, tables):
    work, array, candidate = chosen
    share = 1 - candidate["current"] * 1e3 / specification.supply_ma
    for margin, feasible in ((share - 0.001, True), (share + 0.001, False)):
        record = study.Study(specification, replace(design, current_margin=margin), tables).judge(candidate["amp"], array, {})
        assert ("supply_current" in record["why"]) is not feasible


def test_loop_gain_limit_just_past_the_models_figure(chosen, specification, design, tables):
    work, array, candidate = chosen
    least = candidate["t0_min_db"] - design.t0_margin_db
    for bound, feasible in ((least - 0.01, True), (least + 0.01, False)):
        tight = study.Study(replace(specification, loop_gain_db=bound), design, tables)
        assert tight.judge(candidate["amp"], array, {})["feasible"] is feasible


def test_halving_below_the_kits_shortest_length_is_invalid(judged):
    work, array, candidate = judged
    halved = work.halved(candidate, array)
    assert halved["valid"] is False and "invalid" in halved["why"]


def test_pmos_gds_at_the_nmos_self_gain_lowers_t0(judged):
    work, array, candidate = judged
    derated = work.derated(candidate, array)
    for name, figures in candidate["corners"].items():
        assert derated[name] < figures["t0_min_db"]


def test_common_source_gain_against_an_ngspice_operating_point(tables, specification, tmp_path):
    need_tools("ngspice")
    tt = specification.corner("tt")
    finger = tables.finger_um()
    nmos = opamp.Device("cs", "nmos", 0.5, 4, finger, 40e-6)
    pmos = opamp.Device("load", "pmos", 1.0, 4, finger, 40e-6)
    a0, n, p = opamp.common_source_gain(nmos, pmos, tables, tt, 0.6)
    deck = (CASES / "sizing" / "common_source.sp").read_text()
    values = {"PROCESS": "tt", "TEMP": tt.temp, "VDD": tt.vdd, "VGS_N": f"{n['vgs']:.6f}", "VBP": f"{tt.vdd - p['vgs']:.6f}",
              "VOUT": 0.6, "WN": nmos.w_um, "LN": nmos.l_um, "NGN": nmos.fingers, "WP": pmos.w_um, "LP": pmos.l_um,
              "NGP": pmos.fingers}
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", str(value))
    (tmp_path / "cs.sp").write_text(deck)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "cs.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)$", done.stdout)}
    assert {"id_n", "id_p", "gm_n", "gds_n", "gds_p"} <= set(found), done.stdout
    assert abs(found["id_n"]) == pytest.approx(40e-6, rel=0.02)
    assert abs(found["id_p"]) == pytest.approx(40e-6, rel=0.03)
    simulated = found["gm_n"] / (found["gds_n"] + found["gds_p"])
    assert a0 == pytest.approx(simulated, rel=0.03)


# the command, the design file and the specification

def run_size(tmp_path, design_file=None, limits=None):
    command = [sys.executable, "-m", "canard", "size", "--tables", str(GMID), "--out", str(tmp_path / "out")]
    if design_file:
        command += ["--spec", str(design_file)]
    if limits:
        command += ["--limits", str(limits)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)



def test_page_names_the_design_file_by_content_only(tmp_path):
    # the committed page must match a build from an identical design file under another name
    limits = tmp_path / "limits.toml"
    limits.write_text(re.sub(r'(name = "supply_current"\nfigure = "supply.i_amp_ma"\nmax = )1.5', r"\g<1>0.3",
                             (ROOT / "signoff" / "stage.limits.toml").read_text()))
    pages = []
    for name in ("design.toml", "other/copy.toml"):
        design_file = tmp_path / name
        design_file.parent.mkdir(exist_ok=True)
        design_file.write_text(design_text(**ONE_CANDIDATE))
        run_size(tmp_path, design_file, limits)
        pages.append((tmp_path / "out" / "sizing.md").read_text())
    assert pages[0] == pages[1]
    assert "copy.toml" not in pages[1]

def test_infeasible_specification_names_the_row(tmp_path):
    design_file = tmp_path / "design.toml"
    design_file.write_text(design_text(**ONE_CANDIDATE))
    limits = tmp_path / "limits.toml"
    limits.write_text(re.sub(r'(name = "supply_current"\nfigure = "supply.i_amp_ma"\nmax = )1.5', r"\g<1>0.3",
                             (ROOT / "signoff" / "stage.limits.toml").read_text()))
    assert "max = 0.3" in limits.read_text()
    done = run_size(tmp_path, design_file, limits)
    assert done.returncode != 0
    assert "infeasible" in done.stderr and "supply_current" in done.stderr, done.stderr
    assert not (tmp_path / "out" / "stage.json").exists()
    assert "Infeasible" in (tmp_path / "out" / "sizing.md").read_text()


@pytest.mark.parametrize("change, cause", [
    (("vr", "'0.6'"), "vr = '0.6' is not a number"),
    (("decision_ns", "41"), "decision_ns = 41 must be below amplify_ns = 40"),
    (("versions", '["folded"]'), "versions"),
    (("input_l_um", "[0.1]"), "input_l_um = 0.1 must be at least 0.13"),
    (("comparators", "5.5"), "comparators = 5.5 is not an integer"),
    (("current_margin", "0.51"), "current_margin = 0.51 must be at most 0.5"),
    (("current_margin", "-0.01"), "current_margin = -0.01 must be at least 0"),
    (("cm_error_v", "0.21"), "cm_error_v = 0.21 must be at most 0.2"),
    (("cm_error_v", "-0.001"), "cm_error_v = -0.001 must be at least 0"),
    (("source_margin_v", "0.31"), "source_margin_v = 0.31 must be at most 0.3"),
    (("source_margin_v", "'50 mV'"), "source_margin_v = '50 mV' is not a number"),
    (("source_l_um", "[0.1]"), "source_l_um = 0.1 must be at least 0.13"),
])
def test_garbled_design_file_fails(tmp_path, change, cause):
    path = tmp_path / "design.toml"
    path.write_text(design_text(**{change[0]: change[1]}))
    with pytest.raises(CanardError, match=re.escape(cause)):
        spec.design(path)


@pytest.mark.parametrize("text, cause", [
    ("[stage]\n", "no [array] table"),
    ("[stage\n", "not TOML"),
])
def test_broken_design_file_fails(tmp_path, text, cause):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(CanardError, match=re.escape(cause)):
        spec.design(path)


def test_missing_key_and_unknown_table_fail(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(re.sub(r"(?m)^cp_per_unit_ff = .*\n", "", design_text()))
    with pytest.raises(CanardError, match="missing key cp_per_unit_ff"):
        spec.design(path)
    path.write_text(design_text() + "\n[amplifier]\ngain = 1\n")
    with pytest.raises(CanardError, match=re.escape("unknown table [amplifier]")):
        spec.design(path)
    path.write_text(design_text().replace("tail = {gm_id = 10, l_um = 1.0}", "tail = {gm_id = 10}", 1))
    with pytest.raises(CanardError, match="missing key l_um"):
        spec.design(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(CanardError, match="absent.toml"):
        spec.design(tmp_path / "absent.toml")


@pytest.mark.parametrize("edit, cause", [
    (lambda t: t.replace('name = "loop_gain"', 'name = "loop_gain_x"'), "no [[spec]] row loop_gain"),
    (lambda t: t.replace("max = 1.5", "max = 'high'"), "max = 'high' is not a number"),
    (lambda t: t.replace('cap = "wcs"', 'cap = "worst"'), "cap = 'worst' is not typ, wcs or bcs"),
    (lambda t: t.replace("vdd = 1.08", "vdd = 0"), "vdd = 0 must be above 0"),
    (lambda t: t.replace("[[corner]]", "[[corner]", 1), "not TOML"),
])
def test_garbled_specification_fails(tmp_path, edit, cause):
    path = tmp_path / "limits.toml"
    path.write_text(edit((ROOT / "signoff" / "stage.limits.toml").read_text()))
    with pytest.raises(CanardError, match=re.escape(cause)):
        spec.specification(path)


def test_missing_tables_fail(tmp_path, specification, design):
    work = study.Study(specification, design, opamp.Tables(tmp_path / "none"), jobs=1)
    with pytest.raises(CanardError, match="make gmid"):
        work.build_amp("nmos_input", 100e-6, Role(18, 0.13), 18)
    # a table that cannot be read stops the study: it is not taken as a candidate that does not settle
    array, _ = work.capacitors()
    with pytest.raises(CanardError, match="make gmid") as caught:
        work.candidate("nmos_input", 18, 0.13, 18, array)
    assert not isinstance(caught.value, opamp.Unworkable)


def test_missing_kit_fails(monkeypatch):
    stage.mim.cache_clear()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CanardError, match="PDK_ROOT"):
        stage.mim("typ")
    stage.mim.cache_clear()


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_pick_prefers_the_binding_rows_then_snr_then_current(order):
    base = [{"feasible": True, "snr_db": 71.0, "current": 1.0e-3},
            {"feasible": True, "snr_db": 72.5, "current": 1.4e-3},
            {"feasible": False, "snr_db": 73.0, "current": 0.9e-3}]
    candidates = [base[k] for k in order]
    assert study.pick(candidates, 72.0) is base[1]
    assert study.pick(candidates, 74.0) is base[1]           # none meets snr: the best SNR
    assert study.pick(candidates, 70.0) is base[0]           # both meet it: the least current
    assert study.pick([base[2]], 72.0) is None


def test_settling_limit_just_past_the_models_figure(chosen, specification, design, tables):
    work, array, candidate = chosen
    bound = candidate["settle_pct_fs"] * design.settle_margin
    for limit, feasible in ((bound * 1.001, True), (bound * 0.999, False)):
        tight = study.Study(replace(specification, settling_pct_fs=limit), design, tables)
        record = tight.judge(candidate["amp"], array, {})
        assert record["feasible"] is feasible
        assert ("settling" in record["why"]) is not feasible


def test_slewing_time_against_hand_value(judged):
    """Slewing at twice the input branch current into the output's load, until the output error is the
    pair's linear range, 2/(gm/ID), over beta; the error it starts from is the step times the network's
    relative error at t = 0+ (4/3 in the single-pole case above)."""
    work, array, candidate = judged
    figures = candidate["corners"]["ss_hot"]
    halves = figures["halves"]
    hand = []
    for name in ("low", "high"):
        (at_start,), _, _ = opamp.step_error(halves[name]["net"], [0.0])
        rate = 2 * candidate["amp"].i_in / figures["c_out"]
        hand.append((work.step * at_start - 2 / halves[name]["op"]["input"]["gm_id"] / figures["beta"]) / rate)
    assert figures["slew_ns"] * 1e-9 == pytest.approx(hand[0], rel=0.03) or \
        figures["slew_ns"] * 1e-9 == pytest.approx(hand[1], rel=0.03)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_slowest_corner_in_either_order(specification, design, tables, order):
    corners = tuple(specification.corners[k] for k in order)
    work = study.Study(replace(specification, corners=corners), design, tables)
    assert work._slowest_corner().name == "ss_hot"


def test_a_page_that_cannot_be_written_leaves_no_result_behind(tmp_path, monkeypatch):
    """The record and the page are made before either is written; a failing page leaves neither
    stage.json nor stage.json.tmp, and a NaN in the record is refused rather than written."""
    from canard.sizing import report

    def broken(data):
        raise TypeError("a figure that is no number")

    monkeypatch.setattr(report, "markdown", broken)
    with pytest.raises(TypeError):
        report.write({"figure": 1.0}, tmp_path / "out")
    assert not list((tmp_path / "out").glob("stage.json*"))
    monkeypatch.setattr(report, "markdown", lambda data: "page\n")
    with pytest.raises(ValueError):
        report.write({"figure": float("nan")}, tmp_path / "nan")
    assert not list((tmp_path / "nan").glob("stage.json*"))
    path, page = report.write({"figure": 1.0}, tmp_path / "good")
    assert path.read_text() == '{\n "figure": 1.0\n}\n' and page.read_text() == "page\n"
    assert not (tmp_path / "good" / "stage.json.tmp").exists()
