import copy
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import replace

import pytest

from canard import CanardError
from canard.sizing import spec
from conftest import ROOT

DESIGN_FILE = ROOT / "spec" / "stage.toml"
LIMITS_FILE = ROOT / "signoff" / "stage.limits.toml"
DESIGN = tomllib.loads(DESIGN_FILE.read_text())

# keys whose value may be 0, with the reason; no key of the design file takes a negative value
ZERO_ALLOWED = {
    "array.amp_noise_share": "a share: the capacitor rounds grow the array until snr_ktc is met",
    "opamp.vds_margin": "a margin",
    "opamp.source_margin_v": "a margin",
    "opamp.cm_error_v": "T0 is then judged at the output common mode's target alone",
    "opamp.t0_margin_db": "a margin",
    "opamp.current_margin": "a margin",
    "booster.cmfb": "a switched-capacitor common-mode loop draws no current",
    "comparator.offset_margin": "a margin",
    "comparator.sigma_allowance": "the hand sigma taken as it stands",
    "comparator.layout_shift_mv": "a bank without systematic shift",
}


# the design file's numeric values, found by walking it

def numeric_leaves(value, path=()):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from numeric_leaves(item, path + (key,))
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from numeric_leaves(item, path + (index,))
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        yield path, value


def key_of(path):
    return [part for part in path if isinstance(part, str)][-1]


def label(path):
    return ".".join(part if isinstance(part, str) else f"[{part}]" for part in path).replace(".[", "[")


def dotted(path):
    return ".".join(part for part in path if isinstance(part, str))


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(tables):
    lines = []
    for name, table in tables.items():
        lines += [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]
    return "\n".join(lines)


def write_design(tmp_path, changes):
    """A copy of the design file with each (path, value) of changes set."""
    tables = copy.deepcopy(DESIGN)
    for path, value in changes:
        holder = tables
        for part in path[:-1]:
            holder = holder[part]
        holder[path[-1]] = value
    design_file = tmp_path / "design.toml"
    design_file.write_text(toml_text(tables))
    return design_file


def bad_values(value):
    kind = int if isinstance(value, int) else float
    return {"nan": math.nan, "inf": math.inf, "zero": kind(0), "negative": -abs(value) or kind(-1)}


def value_cases(leaves):
    """(refused, accepted): nan, inf, 0 and a negative value at every leaf, 0 accepted where it is legal."""
    refused, accepted = [], []
    for path, default in leaves:
        for name, bad in bad_values(default).items():
            if name == "zero" and dotted(path) in ZERO_ALLOWED:
                accepted.append(pytest.param(path, bad, id=f"{label(path)}-zero-legal"))
            else:
                refused.append(pytest.param(path, bad, id=f"{label(path)}-{name}"))
    return refused, accepted


LEAVES = list(numeric_leaves(DESIGN))
REFUSED, ACCEPTED = value_cases(LEAVES)


def test_walk_finds_every_table_and_the_copy_reads_back(tmp_path):
    assert {path[0] for path, _ in LEAVES} == set(DESIGN)
    assert len(LEAVES) > 80
    assert set(ZERO_ALLOWED) <= {dotted(path) for path, _ in LEAVES}
    assert tomllib.loads(toml_text(DESIGN)) == DESIGN
    assert replace(spec.design(write_design(tmp_path, [])), path=DESIGN_FILE) == spec.design(DESIGN_FILE)


@pytest.mark.parametrize("path, value", REFUSED)
def test_bad_value_fails_naming_key_and_value(tmp_path, path, value):
    design_file = write_design(tmp_path, [(path, value)])
    with pytest.raises(CanardError) as caught:
        spec.design(design_file)
    message = str(caught.value)
    assert f"{key_of(path)} = {value!r}" in message
    assert f"[{path[0]}]" in message
    if isinstance(path[1], str) and isinstance(DESIGN[path[0]][path[1]], dict):
        assert f"] {path[1]}: " in message


@pytest.mark.parametrize("path, value", ACCEPTED)
def test_legal_zero_is_accepted(tmp_path, path, value):
    spec.design(write_design(tmp_path, [(path, value)]))


# just inside and just outside each range bound

@pytest.mark.parametrize("changes, cause", [
    ({("stage", "vr"): 0.001}, None),
    ({("stage", "vr"): 1.2}, None),
    ({("stage", "vr"): 1.201}, "vr = 1.201 must be at most 1.2"),
    ({("stage", "amplify_ns"): 100}, None),
    ({("stage", "amplify_ns"): 100.01}, "amplify_ns = 100.01 must be at most 100"),
    ({("stage", "decision_ns"): 0.001}, None),
    ({("stage", "decision_ns"): 39.99}, None),
    ({("stage", "decision_ns"): 40}, "decision_ns = 40 must be below amplify_ns = 40"),
    ({("stage", "amplify_ns"): 10, ("stage", "decision_ns"): 10.5}, "decision_ns = 10.5 must be below amplify_ns = 10"),
    ({("array", "unit_max_um"): 1.14}, None),
    ({("array", "unit_max_um"): 1.13}, "unit_max_um = 1.13 must be at least 1.14"),
    ({("array", "unit_max_um"): 75.0}, None),
    ({("array", "unit_max_um"): 75.01}, "unit_max_um = 75.01 must be at most 75.0"),
    ({("array", "unit_grid_um"): 1.0}, None),
    ({("array", "unit_grid_um"): 1.01}, "unit_grid_um = 1.01 must be at most 1.0"),
    ({("array", "cp_per_unit_ff"): 0.001}, None),
    ({("array", "amp_noise_share"): 0.95}, None),
    ({("array", "amp_noise_share"): 0.951}, "amp_noise_share = 0.951 must be at most 0.95"),
    ({("load", "next_stage"): 0.001}, None),
    ({("load", "next_stage"): 1.0}, None),
    ({("load", "next_stage"): 1.001}, "next_stage = 1.001 must be at most 1.0"),
    ({("load", "comparators"): 1}, None),
    ({("load", "comparator_ff"): 0.001}, None),
    ({("load", "cmfb_sense_ff"): 0.001}, None),
    ({("load", "wire_ff"): 0.001}, None),
    ({("booster", "min_ua"): 0.001}, None),
    ({("bias", "branches"): 1}, None),
    ({("bias", "branch_ua"): 0.001}, None),
    ({("comparator", "pair_fingers_max"): 2}, None),
    ({("comparator", "pair_fingers_max"): 64}, None),
    ({("comparator", "pair_fingers_max"): 65}, "pair_fingers_max = 65 must be at most 64"),
])
def test_range_bounds(tmp_path, changes, cause):
    design_file = write_design(tmp_path, list(changes.items()))
    if cause is None:
        spec.design(design_file)
    else:
        with pytest.raises(CanardError, match=re.escape(cause)):
            spec.design(design_file)


@pytest.mark.parametrize("path, value", [(("load", "comparators"), 10 ** 400), (("opamp", "t0_margin_db"), -10 ** 400)])
def test_integer_past_the_float_range_fails(tmp_path, path, value):
    with pytest.raises(CanardError, match=rf"{path[1]} = -?1000+ lies outside a float's range"):
        spec.design(write_design(tmp_path, [(path, value)]))


def test_float_past_the_float_range_reads_as_inf(tmp_path):
    design_file = tmp_path / "design.toml"
    design_file.write_text(re.sub(r"(?m)^t0_margin_db = .*$", "t0_margin_db = 1e400", DESIGN_FILE.read_text()))
    with pytest.raises(CanardError, match=re.escape("t0_margin_db = inf is not a finite number")):
        spec.design(design_file)


# the specification's values that reach the sizing

def limits_text(block, key, text_value):
    """The limits file with key = text_value in the [[corner]] or [[spec]] block named block."""
    blocks = re.split(r"(?m)^(?=\[\[)", LIMITS_FILE.read_text())
    found = [index for index, text in enumerate(blocks) if re.search(rf'(?m)^name = "{block}"$', text)]
    assert len(found) == 1, block
    blocks[found[0]], count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {text_value}", blocks[found[0]])
    assert count == 1, (block, key)
    return "".join(blocks)


OFFSET_ROWS = [f"cmp_offset_{name}" for name in spec.COMPARATOR_ROWS]
SIZING_BOUNDS = [("loop_gain", "min"), ("settling", "max"), ("supply_current", "max"), ("snr_ktc", "min"),
                 ("cap_ratio_mismatch", "max")] + [(row, "max") for row in OFFSET_ROWS]
LIMIT_CASES = (
    [(block, key, value, False) for block, key in SIZING_BOUNDS for value in ("nan", "inf", "0", "-1")]
    + [(block, key, "0.001", True) for block, key in SIZING_BOUNDS]
    # an offset row's lower bound is negative
    + [(row, "min", value, False) for row in OFFSET_ROWS for value in ("nan", "-inf", "0", "1")]
    + [(row, "min", "-0.001", True) for row in OFFSET_ROWS]
    + [("ss_hot", "vdd", value, False) for value in ("nan", "inf", "0", "-1.08", "1.51")]
    + [("ss_hot", "vdd", value, True) for value in ("0.001", "1.5")]
    + [("ss_hot", "temp", value, False) for value in ("nan", "inf", "-inf", "-273.15")]
    # 0 and negative temperatures are legal
    + [("ss_hot", "temp", value, True) for value in ("0", "-273.14", "-40")]
)


@pytest.mark.parametrize("block, key, value, legal", LIMIT_CASES,
                         ids=[f"{block}.{key}={value}{'-legal' if legal else ''}" for block, key, value, legal in LIMIT_CASES])
def test_specification_value(tmp_path, block, key, value, legal):
    limits = tmp_path / "limits.toml"
    limits.write_text(limits_text(block, key, value))
    if legal:
        spec.specification(limits)
        return
    with pytest.raises(CanardError) as caught:
        spec.specification(limits)
    assert f"{key} = {value}" in str(caught.value)


# a refused file stops the command before it reads a table or writes a file

@pytest.mark.parametrize("text, expected", [
    ("branch_ua = 0", "[bias]: branch_ua = 0 must be above 0"),
    ("decision_ns = nan", "[stage]: decision_ns = nan is not a finite number"),
    ("amplify_ns = inf", "[stage]: amplify_ns = inf is not a finite number"),
    ("vr = nan", "[stage]: vr = nan is not a finite number"),
    ("vdd = nan", "corner 2: vdd = nan is not a finite number"),
])
def test_size_refuses_a_bad_value_at_once(tmp_path, text, expected):
    key = text.split(" = ")[0]
    design_file, limits = tmp_path / "design.toml", tmp_path / "limits.toml"
    if key == "vdd":
        design_file.write_text(DESIGN_FILE.read_text())
        limits.write_text(limits_text("ss_hot", key, "nan"))
    else:
        design_file.write_text(re.sub(rf"(?m)^{key} = [^ \n]*", text, DESIGN_FILE.read_text(), count=1))
        limits.write_text(LIMITS_FILE.read_text())
    assert text in design_file.read_text() + limits.read_text()
    # the tables' folder is absent, so a file that passed the check would stop at the first table instead
    out = tmp_path / "out"
    command = [sys.executable, "-m", "canard", "size", "--spec", str(design_file), "--limits", str(limits),
               "--tables", str(tmp_path / "no_tables"), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and expected in lines[0], done.stderr
    assert not (out / "stage.json").exists() and not (out / "stage.json.tmp").exists()
    assert not out.exists() or not any(out.iterdir())
