"""Design file and kit look-ups: limits just past, and missing or garbled inputs that must fail."""

import pytest

from canard import CanardError, params
from canard.layout import kit

GOOD = "[array]\nunit_um = {unit}\nn_cs1 = 4\nn_cs2 = 4\nn_cf = 8\n"


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def test_default_design_file():
    array = params.array()
    assert array.groups() == {"cs1_p": 4, "cs2_p": 4, "cf_p": 8, "cs1_n": 4, "cs2_n": 4, "cf_n": 8}


def test_unit_at_and_just_past_the_kit_minimum(tmp_path):
    assert params.array(write(tmp_path, GOOD.format(unit=1.14))).unit_um == 1.14
    with pytest.raises(CanardError, match="outside the kit's cap_cmim"):
        params.array(write(tmp_path, GOOD.format(unit=1.135)))


def test_unit_at_and_just_past_the_kit_maximum(tmp_path):
    assert params.array(write(tmp_path, GOOD.format(unit=75))).unit_um == 75
    with pytest.raises(CanardError, match="outside the kit's cap_cmim"):
        params.array(write(tmp_path, GOOD.format(unit=75.005)))


@pytest.mark.parametrize("text, cause", [
    ("[array]\nunit_um = 10.8\nn_cs1 = 4\nn_cs2 = 4\n", "missing key array.n_cf"),
    ("[array]\nunit_um = 10.8\nn_cs1 = 4.5\nn_cs2 = 4\nn_cf = 8\n", "array.n_cs1 = 4.5 is not an integer"),
    ("[array]\nunit_um = '10.8'\nn_cs1 = 4\nn_cs2 = 4\nn_cf = 8\n", "array.unit_um = '10.8' is not a number"),
    ("[array]\nunit_um = 10.8\nn_cs1 = 0\nn_cs2 = 4\nn_cf = 8\n", "array.n_cs1 = 0 must be at least 1"),
    ("[array]\nunit_um = 10.8\nn_cs1 = 4\nn_cs2 = 4\nn_cf = 8\nn_cs3 = 1\n", "unknown key array.n_cs3"),
    ("[array\nunit_um = 10.8\n", "not TOML"),
    ("[other]\n", "no [array] table"),
])
def test_garbled_design_file_fails(tmp_path, text, cause):
    with pytest.raises(CanardError, match=cause.replace("[", r"\[").replace(".", r"\.")):
        params.array(write(tmp_path, text))


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(CanardError, match="absent.toml"):
        params.array(tmp_path / "absent.toml")


def test_kit_values_are_the_kits():
    assert kit.layer("MIM.drawing") == (36, 0)
    assert kit.layer("TopMetal2.text") == (134, 25)
    assert kit.rule("Mim_c") == 0.6
    assert kit.rule("TV2_a") == 0.9


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    kit.layers.cache_clear()
    with pytest.raises(CanardError, match="PDK_ROOT is not set"):
        kit.layers()
    kit.layers.cache_clear()


def test_unknown_kit_fails():
    with pytest.raises(CanardError, match="kit nokit is not under PDK_ROOT"):
        kit.layers("nokit")


def test_unknown_layer_and_rule_fail():
    with pytest.raises(CanardError, match="no layer Metal9.drawing"):
        kit.layer("Metal9.drawing")
    with pytest.raises(CanardError, match="no rule XX_a"):
        kit.rule("XX_a")
