import json
import os
import re
import subprocess
import sys

import pytest

from canard import CanardError, params
from canard.layout import kit
from conftest import CASES, ROOT, pdk_root

GOOD = '{{"array": {{"unit_um": {unit}, "n_cs1": 4, "n_cs2": 4, "n_cf": 8}}}}'


def write(tmp_path, text):
    path = tmp_path / "stage.json"
    path.write_text(text)
    return path


def test_sizing_result_is_read(tmp_path):
    array = params.array(write(tmp_path, GOOD.format(unit=10.8)))
    assert array.groups() == {"cs1_p": 4, "cs2_p": 4, "cf_p": 8, "cs1_n": 4, "cs2_n": 4, "cf_n": 8}
    assert params.DEFAULT_SIZING.name == "stage.json" and params.DEFAULT_SIZING.parent.name == "sizing"


def test_unit_at_and_just_past_the_kit_minimum(tmp_path):
    assert params.array(write(tmp_path, GOOD.format(unit=1.14))).unit_um == 1.14
    with pytest.raises(CanardError, match="outside the kit's cap_cmim"):
        params.array(write(tmp_path, GOOD.format(unit=1.135)))


def test_unit_at_and_just_past_the_kit_maximum(tmp_path):
    assert params.array(write(tmp_path, GOOD.format(unit=75))).unit_um == 75
    with pytest.raises(CanardError, match="outside the kit's cap_cmim"):
        params.array(write(tmp_path, GOOD.format(unit=75.005)))


@pytest.mark.parametrize("text, cause", [
    ('{"array": {"unit_um": 10.8, "n_cs1": 4, "n_cs2": 4}}', "missing key array.n_cf"),
    ('{"array": {"unit_um": 10.8, "n_cs1": 4.5, "n_cs2": 4, "n_cf": 8}}', "array.n_cs1 = 4.5 is not an integer"),
    ('{"array": {"unit_um": "10.8", "n_cs1": 4, "n_cs2": 4, "n_cf": 8}}', "array.unit_um = '10.8' is not a number"),
    ('{"array": {"unit_um": 10.8, "n_cs1": 0, "n_cs2": 4, "n_cf": 8}}', "array.n_cs1 = 0 must be at least 1"),
    ('{"array": {"unit_um": 10.8, "n_cs1": 4, "n_cs2": 4, ', "not JSON"),
    ('{"other": {}}', "no array entry"),
    ('[1, 2]', "no array entry"),
])
def test_garbled_sizing_result_fails(tmp_path, text, cause):
    with pytest.raises(CanardError, match=cause.replace("[", r"\[").replace(".", r"\.")):
        params.array(write(tmp_path, text))


def test_radix_two_counts_at_and_just_past(tmp_path):
    text = '{{"array": {{"unit_um": 10.8, "n_cs1": 4, "n_cs2": 4, "n_cf": {cf}}}}}'
    assert params.array(write(tmp_path, text.format(cf=8))).n_cf == 8
    with pytest.raises(CanardError, match=r"array\.n_cf = 9 is not n_cs1 \+ n_cs2 = 8"):
        params.array(write(tmp_path, text.format(cf=9)))


@pytest.mark.parametrize("counts, cause", [
    ((4, 2, 6), "array.n_cs2 = 2 differs from array.n_cs1 = 4"),
    ((2, 4, 6), "array.n_cs2 = 4 differs from array.n_cs1 = 2"),
    ((4, 4, 6), "array.n_cf = 6 is not n_cs1 + n_cs2 = 8"),
], ids=["cs2_smaller", "cs2_larger", "cf_short"])
def test_counts_off_radix_two_fail(tmp_path, counts, cause):
    text = '{{"array": {{"unit_um": 10.8, "n_cs1": {}, "n_cs2": {}, "n_cf": {}}}}}'.format(*counts)
    with pytest.raises(CanardError, match=re.escape(cause)):
        params.array(write(tmp_path, text))


def test_missing_sizing_result_fails(tmp_path):
    with pytest.raises(CanardError, match="absent.json.*make size"):
        params.array(tmp_path / "absent.json")


def test_kit_values_are_the_kits():
    pdk_root()
    assert kit.layer("MIM.drawing") == (36, 0)
    assert kit.layer("TopMetal2.text") == (134, 25)
    assert kit.rule("Mim_c") == 0.6
    assert kit.rule("TV2_a") == 0.9


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit.layers.cache_clear()
    with pytest.raises(CanardError, match="PDK_ROOT is not set"):
        kit.layers()
    kit.layers.cache_clear()


def test_unknown_kit_fails():
    pdk_root()
    with pytest.raises(CanardError, match="kit nokit is not under PDK_ROOT"):
        kit.layers("nokit")


def test_unknown_layer_and_rule_fail():
    pdk_root()
    with pytest.raises(CanardError, match="no layer Metal9.drawing"):
        kit.layer("Metal9.drawing")
    with pytest.raises(CanardError, match="no rule XX_a"):
        kit.rule("XX_a")


def test_kit_tests_fail_naming_pdk_root_when_it_is_unset():
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_reset_probe.py", "tests/test_ratio_bench.py"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode != 0, output
    assert "PDK_ROOT is not set" in output and "KeyError" not in output, output
    assert "skipped" not in output, output


# comparator bank sizes

COMPARATOR_CASE = CASES / "comparator" / "sizing_provisional.json"


def comparator_case(tmp_path, change):
    table = json.loads(COMPARATOR_CASE.read_text())
    change(table["comparator"])
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(table))
    return path


def test_comparator_case_reads():
    found = params.comparator(COMPARATOR_CASE)
    assert found.vcm == 0.55
    assert found.for_comparator(4)["ip"] == params.Device("nmos", 4.0, 0.2, 2)
    with pytest.raises(CanardError, match="no comparator 5"):
        found.for_comparator(5)


@pytest.mark.parametrize("change, cause", [
    (lambda c: c["devices"].pop("lnn"), "missing key comparator.devices.lnn"),
    (lambda c: c["devices"]["ip"].pop("ng"), "missing key comparator.devices.ip.ng"),
    (lambda c: c["devices"].update(extra=c["devices"]["ip"]), "unknown device comparator.devices.extra"),
    (lambda c: c["devices"]["in"].update(w_um=4.1), "ip and .in form a pair"),
    (lambda c: c["devices"]["rp"].update(w_um=3.9), "rn and .rp form a pair"),
    (lambda c: [c["devices"][r].update(ng=3, w_um=6.0) for r in ("ip", "in")], "even finger count"),
    (lambda c: c["devices"]["tail"].update(l_um=0.12), "l_um = 0.12 is under"),
    (lambda c: c["devices"]["tail"].update(w_um=20.2), "fingers of 10.1 um"),
    (lambda c: c["devices"]["gna"].update(kind="nfet"), "is not nmos or pmos"),
    (lambda c: c.update(vcm="0.55"), "comparator.vcm"),
])
def test_garbled_comparator_fails(tmp_path, change, cause):
    with pytest.raises(CanardError, match=re.escape(cause)):
        params.comparator(comparator_case(tmp_path, change))


def test_comparator_limits_just_past(tmp_path):
    at = comparator_case(tmp_path, lambda c: c["devices"]["tail"].update(w_um=20.0, l_um=0.13))
    assert params.comparator(at).devices["tail"].w_um == 20.0


def test_sizing_result_without_a_comparator_fails():
    with pytest.raises(CanardError, match="no comparator entry"):
        params.comparator(CASES / "checker" / "sizing_4_4_8.json")
