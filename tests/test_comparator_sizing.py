import json
import math
import re
from dataclasses import replace

import pytest

from canard import CanardError, params
from canard.sizing import comparator, opamp, spec
from canard.sizing.spec import Size
from conftest import ROOT, pdk_root

GMID = ROOT / "build" / "gmid"
PAIR = Size(3.2, 0.5, 2)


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
def sized(specification, design, tables):
    pdk_root()
    return comparator.size(specification, design, tables)


def design_text(old, new):
    text = (ROOT / "spec" / "stage.toml").read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def pair_device(gm, current):
    return {"gm": gm, "id": current, "length_sensitivity": 1.0}


# hand offset formula

def test_pair_sigma_at_zero_against_hand_value():
    """Four equal devices, VT only: the input pair and the reference pair each add sqrt(2) sigma_VT,
    so sigma = 2 sigma_VT = 2 x 4 mV / sqrt(2 um x 0.5 um) = 8 mV."""
    spread = {"nmos": comparator.Mismatch(0.004, 0.0, 0.0, 0.0)}
    sizes = {role: Size(2.0, 0.5, 2) for role in comparator.PAIR_ROLES}
    devices = {role: pair_device(100e-6, 10e-6) for role in comparator.PAIR_ROLES}
    parts = comparator.pair_sigma(devices, sizes, spread)
    assert parts["vt"] == pytest.approx(8e-3, rel=1e-12)
    assert parts["beta"] == parts["length"] == parts["width"] == 0


def test_pair_sigma_away_from_zero_against_hand_value():
    """At a threshold off zero the devices at the high gate (gm 2) outweigh those at the low gate
    (gm 1): sigma = sigma_VT sqrt(2 x 4 + 2 x 1) / ((2 + 1)/2) = 2.108 sigma_VT. The current factor
    adds sigma_beta sqrt(2 x 3^2 + 2 x 1^2) / 1.5 with currents 3 and 1."""
    spread = {"nmos": comparator.Mismatch(0.004, 0.01, 0.0, 0.0)}
    sizes = {role: Size(2.0, 0.5, 2) for role in comparator.PAIR_ROLES}
    high, low = pair_device(2.0, 3.0), pair_device(1.0, 1.0)
    devices = {"ip": high, "rp": high, "in": low, "rn": low}
    parts = comparator.pair_sigma(devices, sizes, spread)
    assert parts["vt"] == pytest.approx(0.004 * math.sqrt(10) / 1.5, rel=1e-12)
    assert parts["vt"] / 0.004 == pytest.approx(2.108, abs=1e-3)
    assert parts["beta"] == pytest.approx(0.01 * math.sqrt(20) / 1.5, rel=1e-12)


def test_drawn_length_and_width_terms_against_hand_value():
    """dL of 2 nm on L = 0.5 um with -dlnID/dlnL = 1 is a 0.4 % current error a device, over
    gm/ID = 10: 0.4 mV a device, 0.8 mV for four. dW of 4 nm on 2 um is 0.2 %, 0.4 mV for four."""
    spread = {"nmos": comparator.Mismatch(0.0, 0.0, 0.004, 0.002)}
    sizes = {role: Size(2.0, 0.5, 2) for role in comparator.PAIR_ROLES}
    devices = {role: pair_device(100e-6, 10e-6) for role in comparator.PAIR_ROLES}
    parts = comparator.pair_sigma(devices, sizes, spread)
    assert parts["length"] == pytest.approx(0.8e-3, rel=1e-9)
    assert parts["width"] == pytest.approx(0.4e-3, rel=1e-9)


def test_kit_mismatch_is_read_from_the_kit():
    """The values the kit's own files give (sg13g2_moslv_mismatch.lib)."""
    pdk_root()
    comparator.mismatch.cache_clear()
    found = comparator.mismatch()
    assert found["nmos"].delvto_v_um == pytest.approx(0.0039)
    assert found["pmos"].delvto_v_um == pytest.approx(0.0022)
    assert found["nmos"].factuo_um == pytest.approx(0.005)
    assert found["nmos"].dl_um == pytest.approx(0.002)
    assert found["nmos"].dw_um == pytest.approx(0.004)
    assert found["nmos"].sigma_vt(4.0, 0.25) == pytest.approx(0.0039)


def fake_kit(root, params_text, model_text):
    models = root / "nokit" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(params_text)
    (models / "sg13g2_moslv_mod_mismatch.lib").write_text(model_text)


def kit_texts():
    params_text = "".join(f".param sg13g2_lv_{kind}_{key}_mm = {value}\n" for kind in ("nmos", "pmos")
                          for key, value in (("delvto", 0.005), ("factuo", 0.004), ("dw", 3e-9), ("dl", 1e-9)))
    model_text = "".join(f"+ w='agauss(w, sg13g2_lv_{kind}_dw_mm, 1)'\n+ l='agauss(l, sg13g2_lv_{kind}_dl_mm, 1)'\n"
                         f"+ delvto='agauss(0, sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12), 1)'\n"
                         f"+ factuo='agauss(1, sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12), 1)'\n" for kind in ("nmos", "pmos"))
    return params_text, model_text


def test_kit_mismatch_from_another_kit(tmp_path, monkeypatch):
    params_text, model_text = kit_texts()
    fake_kit(tmp_path, params_text, model_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    comparator.mismatch.cache_clear()
    found = comparator.mismatch("nokit")
    pmos = found["pmos"]
    assert (pmos.delvto_v_um, pmos.factuo_um, pmos.dw_um, pmos.dl_um) == pytest.approx((0.005, 0.004, 0.003, 0.001), rel=1e-12)
    comparator.mismatch.cache_clear()


@pytest.mark.parametrize("edit, cause", [
    (lambda p, m: (p.replace(".param sg13g2_lv_pmos_factuo_mm = 0.004\n", ""), m), ".param sg13g2_lv_pmos_factuo_mm"),
    (lambda p, m: (p.replace("sg13g2_lv_nmos_delvto_mm = 0.005", "sg13g2_lv_nmos_delvto_mm = big"), m), ".param sg13g2_lv_nmos_delvto_mm"),
    (lambda p, m: (p, m.replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/(m*l*w*1e12)")),
     "does not use sg13g2_lv_nmos_delvto_mm"),
    (lambda p, m: (p, m.replace("agauss(l, sg13g2_lv_pmos_dl_mm", "agauss(l, 2*sg13g2_lv_pmos_dl_mm")), "does not use sg13g2_lv_pmos_dl_mm"),
])
def test_garbled_kit_mismatch_fails(tmp_path, monkeypatch, edit, cause):
    fake_kit(tmp_path, *edit(*kit_texts()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    comparator.mismatch.cache_clear()
    with pytest.raises(CanardError, match=re.escape(cause)):
        comparator.mismatch("nokit")
    comparator.mismatch.cache_clear()


def test_missing_kit_mismatch_file_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    comparator.mismatch.cache_clear()
    with pytest.raises(CanardError, match="sg13g2_moslv_mismatch.lib"):
        comparator.mismatch("nokit")
    comparator.mismatch.cache_clear()


# budget

def test_budget_is_the_offset_row_less_the_margin(specification, design):
    assert comparator.budget_mv(specification, design) == pytest.approx(40 * 0.8)


@pytest.mark.parametrize("rows", [{"zero": (-40, 40), "pos_half": (-30, 35)}, {"pos_half": (-30, 35), "zero": (-40, 40)},
                                  {"zero": (-35, 30), "pos_half": (-40, 40)}])
def test_budget_takes_the_tightest_row_in_either_order(specification, design, rows):
    assert comparator.budget_mv(replace(specification, cmp_offsets_mv=rows), design) == pytest.approx(30 * 0.8)


@pytest.mark.parametrize("three_sigma, systematic, meets", [
    (31.99, 0.0, True), (32.01, 0.0, False),
    (29.99, 2.0, True), (30.01, 2.0, False), (30.01, -2.0, False),
])
def test_budget_just_met_and_just_missed(three_sigma, systematic, meets):
    assert comparator.within_budget(three_sigma / 3, systematic, 32.0) is meets


def entry(total):
    return {"total_mv": total}


@pytest.mark.parametrize("hand, found", [
    ({"tt": {"zero": entry(20.0), "pos_half": entry(31.0)}, "ss_hot": {"zero": entry(21.0), "pos_half": entry(30.0)}}, ("tt", "pos_half")),
    ({"ss_hot": {"pos_half": entry(30.0), "zero": entry(21.0)}, "tt": {"pos_half": entry(31.0), "zero": entry(20.0)}}, ("tt", "pos_half")),
    ({"tt": {"zero": entry(20.0), "pos_half": entry(29.0)}, "ss_hot": {"zero": entry(21.0), "pos_half": entry(30.0)}}, ("ss_hot", "pos_half")),
])
def test_worst_picks_the_largest_in_either_order(hand, found):
    assert comparator.worst(hand)[:2] == found


def test_total_raises_three_sigma_by_the_allowance_and_adds_the_layout_shift(specification, design, tables):
    """Hand value: with an allowance of 10 % and a shift of 1.1 mV the total grows by 0.3 sigma plus 1.1 mV,
    and sigma itself does not move."""
    corner = specification.corner("ss_hot")
    sizes = comparator.devices_for(design, PAIR)
    plain = comparator.offset(tables, corner, sizes, 0.55, 0.3, comparator.mismatch())
    raised = comparator.offset(tables, corner, sizes, 0.55, 0.3, comparator.mismatch(), 0.1, 1.1)
    assert raised["sigma_mv"] == plain["sigma_mv"] and plain["total_mv"] == pytest.approx(3 * plain["sigma_mv"])
    assert raised["total_mv"] - plain["total_mv"] == pytest.approx(0.3 * plain["sigma_mv"] + 1.1)
    assert raised["systematic_mv"] == pytest.approx(1.1)


# sizing

def test_sizing_meets_the_budget_with_the_narrowest_pair(sized, specification, design, tables):
    limit = comparator.budget_mv(specification, design)
    pair = sized["devices"]["ip"]
    assert pair.ng % 2 == 0 and pair.w_um / pair.ng <= design.comparator.pair_finger_max_um + 1e-9
    assert comparator.worst(sized["chosen"]["hand"])[2]["total_mv"] <= limit
    narrower = sized["chosen"]["narrower"]
    widths = [w for w, _ in comparator.pair_choices(design)]
    ng = dict(comparator.pair_choices(design))[narrower]
    hand = comparator.evaluate(tables, specification, design, Size(narrower, pair.l_um, ng), comparator.mismatch())
    assert narrower == widths[widths.index(pair.w_um) - 1]
    assert comparator.worst(hand)[2]["total_mv"] > limit
    for role, size in sized["devices"].items():
        assert size.l_um >= 0.13 and 0.15 - 1e-9 <= size.w_um / size.ng <= 10 + 1e-9, role


def test_sizing_result_is_what_params_reads(sized, specification, design, tables, tmp_path):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"comparator": comparator.record(sized, specification, design, tables)}))
    read = params.comparator(path)
    assert read.vcm == design.comparator.vcm
    for role, size in sized["devices"].items():
        device = read.devices[role]
        assert (device.w_um, device.l_um, device.ng, device.kind) == (size.w_um, size.l_um, size.ng, comparator.role_kind(role))


def test_budget_out_of_reach_fails_naming_it(specification, design, tables):
    pdk_root()
    tight = replace(design, comparator=replace(design.comparator, pair_l_um=(0.5,), pair_fingers_max=2, pair_finger_max_um=0.5))
    with pytest.raises(CanardError, match=r"no pair length meets the offset budget of 32.0 mV; L 0.5 um: 1 um in 2 fingers"):
        comparator.size(specification, tight, tables)


@pytest.mark.parametrize("c_in_ff, fails", [(15.01, True), (14.99, False)])
def test_a_pin_load_over_the_opamps_assumed_load_fails(design, c_in_ff, fails):
    """The chosen pair's input pin must lie within the comparator load that the opamp study counts (15 fF)."""
    assert design.comparator_ff == 15
    if fails:
        with pytest.raises(CanardError, match=r"15.01 fF, over the 15 fF \(load.comparator_ff\)"):
            comparator.pin_within_load(c_in_ff * 1e-15, design)
    else:
        comparator.pin_within_load(c_in_ff * 1e-15, design)


def test_the_chosen_pin_lies_within_the_opamps_load(sized, design):
    assert sized["chosen"]["c_in"] * 1e15 <= design.comparator_ff


def test_start_bias_balances_the_tail(specification, design, tables):
    """The tail carries what the four pair devices draw, and the pairs see gm/ID from the tables."""
    corner = specification.corner("ss_hot")
    sizes = comparator.devices_for(design, PAIR)
    bias = comparator.start_bias(tables, corner, sizes, 0.55, 0.3)
    nmos = tables("nmos", "ss_hot")
    tail = nmos.at("id_w", sizes["tail"].l_um, corner.vdd, bias["v_tail"]) * sizes["tail"].w_um
    assert sum(device["id"] for device in bias["devices"].values()) == pytest.approx(tail, rel=1e-4)
    high, low = bias["devices"]["ip"], bias["devices"]["in"]
    assert high["vgs"] - low["vgs"] == pytest.approx(0.3, abs=1e-9)
    assert high["gm_id"] < low["gm_id"]


# design file

@pytest.mark.parametrize("old, new, cause", [
    ("vcm = 0.55 ", "", "missing key vcm"),
    ("vcm = 0.55 ", "vcm = '0.55' ", "vcm = '0.55' is not a number"),
    ("offset_margin = 0.2", "offset_margin = 0.6", "offset_margin = 0.6 must be at most 0.5"),
    ("sigma_allowance = 0.15", "sigma_allowance = 0.51", "sigma_allowance = 0.51 must be at most 0.5"),
    ("sigma_allowance = 0.15", "sigma_allowance = -0.01", "sigma_allowance = -0.01 must be at least 0"),
    ("sigma_allowance = 0.15\n", "", "missing key sigma_allowance"),
    ("layout_shift_mv = 1.1", "layout_shift_mv = 10.01", "layout_shift_mv = 10.01 must be at most 10.0"),
    ("layout_shift_mv = 1.1\n", "", "missing key layout_shift_mv"),
    ("pair_fingers_max = 16", "pair_fingers_max = 15", "pair_fingers_max = 15 must be even"),
    ("pair_l_um = [0.13, 0.18, 0.26, 0.36, 0.5]", "pair_l_um = [0.1]", "pair_l_um = 0.1 must be at least 0.13"),
    ("pair_finger_max_um = 5.0", "pair_finger_max_um = 12.0", "pair_finger_max_um = 12.0 must be at most 10.0"),
    ("tail = {w_um = 1.0, l_um = 0.5, ng = 1}", "tail = {w_um = 1.0, l_um = 0.5}", "[comparator] tail: missing key ng"),
    ("nor_n = {w_um = 0.5, l_um = 0.13, ng = 1}", "nor_n = {w_um = 0.1, l_um = 0.13, ng = 1}",
     "nor_n: w_um = 0.1 must be at least 0.15"),
    ("latch_p = {w_um = 4.0, l_um = 0.13, ng = 2}", "latch_p = {w_um = 24.0, l_um = 0.13, ng = 2}",
     "latch_p: w_um = 24.0 must be at most 20.0"),
    ("latch_n = {w_um = 4.0, l_um = 0.13, ng = 2}", "latch_n = {w_um = 4.0, l_um = 0.13, ng = 2, m = 2}", "latch_n: unknown key m"),
    ("reset_x = {w_um = 1.0, l_um = 0.13, ng = 1}", "", "missing key reset_x"),
    ("vcm = 0.55 ", "vcm = 0.55\nspeed = 1 ", "unknown key comparator.speed"),
    ("[comparator]\n", "[comparators]\n", "unknown table [comparators]"),
])
def test_garbled_comparator_table_fails_naming_the_key(tmp_path, old, new, cause):
    path = tmp_path / "design.toml"
    path.write_text(design_text(old, new))
    with pytest.raises(CanardError, match=re.escape(cause)):
        spec.design(path)


def test_missing_comparator_table_fails(tmp_path):
    text = (ROOT / "spec" / "stage.toml").read_text()
    path = tmp_path / "design.toml"
    path.write_text(text[:text.index("[comparator]")])
    with pytest.raises(CanardError, match=re.escape("no [comparator] table")):
        spec.design(path)


def test_missing_offset_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text((ROOT / "signoff" / "stage.limits.toml").read_text().replace('name = "cmp_offset_pos_half"', 'name = "other"'))
    with pytest.raises(CanardError, match="no \\[\\[spec\\]\\] row cmp_offset_pos_half"):
        spec.specification(path)
