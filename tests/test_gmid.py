import ast
import io
import json
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from canard import CanardError, cli, spice
from canard.gmid import doc, sweep, table
from conftest import CASES, ROOT, need_tools, pdk_root

DECKS = CASES / "gmid"
TYPICAL = sweep.Grid(lengths_um=(0.13, 0.36, 0.5), vsb=(0.0, 0.1, 0.2, 0.3))
SMALL = sweep.Grid(lengths_um=(0.13, 0.5), vsb=(0.0, 0.3))
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BIAS = {"l_um": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.3}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    need_tools("ngspice")
    folder = tmp_path_factory.mktemp("gmid")
    sweep.build(out=folder, grid=TYPICAL, only=["tt"], progress=io.StringIO())
    sweep.build(out=folder, grid=SMALL, only=["ss_hot", "ff_cold"], progress=io.StringIO())
    return {(corner, device): table.open_table(device, corner, folder)
            for corner in ("tt", "ss_hot", "ff_cold") for device in (NMOS, PMOS)}


def simulate(folder, template, device, l_um, vgs=0.0, vds=0.0, vsb=0.0, w_um=sweep.FINGER_UM, ng=1, process="tt",
             temp=27, **more):
    """Runs one check deck; returns what it printed as {name: value}."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    sign = sweep.DEVICES[device]
    fill = {"DEVICE": device, "PROCESS": process, "TEMP": temp, "W": w_um, "L": l_um, "NG": ng,
            "VG": sign * vgs, "VD": sign * vds, "VB": -sign * vsb, "VDS_MAG": vds, **more}
    text = (DECKS / template).read_text()
    for key, value in fill.items():
        text = text.replace("{" + key + "}", f"{value:.10g}" if isinstance(value, float) else str(value))
    assert "{" not in text, f"{template}: a placeholder was not filled"
    (folder / template).write_text(text)
    done = subprocess.run(["ngspice", "-b", template], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", done.stdout + done.stderr), done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+.\deE]+)", done.stdout)}


def line(t, name, l_um, vds, vsb=0.0):
    """The stored values along VGS at one grid line."""
    index = [int(np.nonzero(np.isclose(t.axes[axis], value))[0][0])
             for axis, value in (("l_um", l_um), ("vsb", vsb), ("vds", vds))]
    return t.data[name][tuple(index)]


def stored(t, name, l_um, vgs, vds, vsb):
    """The stored element at a grid point, found by index rather than through the look-up."""
    return float(line(t, name, l_um, vds, vsb)[int(np.nonzero(np.isclose(t.axes["vgs"], vgs))[0][0])])


# second simulations at one bias

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_point_against_direct_operating_point(tables, tmp_path, device):
    t = tables["tt", device]
    direct = simulate(tmp_path, "op.sp", device, BIAS["l_um"], BIAS["vgs"], BIAS["vds"], BIAS["vsb"])
    width = sweep.FINGER_UM
    expect = {"id_w": direct["id"] / width, "gm_id": direct["gm"] / direct["id"], "gm_gds": direct["gm"] / direct["gds"],
              "vth": direct["vth"], "vdsat": direct["vdss"], "sid_w": direct["sid"] / width}
    for name, value in expect.items():
        assert t.at(name, **BIAS) == pytest.approx(value, rel=0.005), name


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_capacitances_against_ac_charges(tables, tmp_path, device):
    """Cgg, Cgs, Cgd and Cdb as the charge into one terminal per volt on another, from an AC run."""
    t = tables["tt", device]
    runs = {drive: simulate(tmp_path / drive, "ac.sp", device, BIAS["l_um"], BIAS["vgs"], BIAS["vds"], BIAS["vsb"],
                            AG=int(drive == "g"), AD=int(drive == "d"), AS=int(drive == "s"))
            for drive in ("g", "d", "s")}
    width = sweep.FINGER_UM
    # the current into a driving source flows out of its positive node, so the driven terminal's charge is -qg
    expect = {"cgg_w": -runs["g"]["qg"], "cgs_w": runs["s"]["qg"], "cgd_w": runs["d"]["qg"], "cdb_w": runs["d"]["qb"]}
    for name, charge in expect.items():
        assert t.at(name, **BIAS) == pytest.approx(charge / width, rel=0.01), name
        assert charge > 0, name


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_ft_against_current_gain(tables, tmp_path, device):
    """fT = gm/(2 pi Cgg) against |h21| f read at 100 MHz, where |h21| still falls by 20 dB a decade."""
    direct = simulate(tmp_path, "ft.sp", device, BIAS["l_um"], BIAS["vgs"], BIAS["vds"], BIAS["vsb"])
    assert tables["tt", device].at("ft", **BIAS) == pytest.approx(direct["h21f"], rel=0.02)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_noise_against_noise_analysis(tables, tmp_path, device):
    """The drain thermal-noise density against .noise at 1 GHz, where flicker noise adds about 1 %."""
    direct = simulate(tmp_path, "noise.sp", device, BIAS["l_um"], BIAS["vgs"], BIAS["vds"], BIAS["vsb"])
    value = tables["tt", device].at("sid_w", **BIAS) * sweep.FINGER_UM
    assert value == pytest.approx(direct["sid"], rel=0.03)
    assert value < direct["sid"]


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_vth_against_linear_extrapolation(tables, tmp_path, device):
    """Vth against the extrapolated threshold: VGS at the largest gm, less ID/gm and VDS/2, at VDS = 20 mV."""
    l_um, vds = 0.5, 0.02
    simulate(tmp_path, "linear.sp", device, l_um, vgs=1.2, vds=vds, VG_STEP=sweep.DEVICES[device] * 0.005)
    _, vectors = spice.read_raw(tmp_path / "linear.raw")
    vgs = np.abs(vectors["v(g)"])
    current = np.abs(vectors["i(vd)"])
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm))
    extrapolated = vgs[k] - current[k] / gm[k] - vds / 2
    assert tables["tt", device].at("vth", l_um, 0.6, vds, 0.0) == pytest.approx(extrapolated, abs=0.05)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_vdsat_against_hand_value(tables, device):
    """Strong inversion: Vdsat = (VGS - Vth)/n, with n = 1/(UT max gm/ID) from the same table."""
    t = tables["tt", device]
    l_um, vgs, vds = 0.5, 0.8, 0.6
    ut = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    n = 1 / (ut * np.nanmax(line(t, "gm_id", l_um, vds)))
    hand = (vgs - t.at("vth", l_um, vgs, vds)) / n
    assert t.at("vdsat", l_um, vgs, vds) == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gm_and_gds_against_differences(tables, device):
    """gm and gds against the current's slopes along the VGS and VDS grid lines of the same table."""
    t = tables["tt", device]
    l_um, vgs, vds, vsb = 0.5, 0.6, 0.6, 0.0
    current = t.at("id_w", l_um, vgs, vds, vsb)
    gm = (t.at("id_w", l_um, vgs + 0.01, vds, vsb) - t.at("id_w", l_um, vgs - 0.01, vds, vsb)) / 0.02
    gds = (t.at("id_w", l_um, vgs, vds + 0.02, vsb) - t.at("id_w", l_um, vgs, vds - 0.02, vsb)) / 0.04
    assert t.at("gm_id", l_um, vgs, vds, vsb) == pytest.approx(gm / current, rel=0.01)
    assert t.at("gm_gds", l_um, vgs, vds, vsb) == pytest.approx(gm / gds, rel=0.03)


# per-W scaling: one finger width holds, another does not (see the gm/ID document)

def current_density(folder, device, w_um, ng):
    found = simulate(folder, "op.sp", device, 0.5, 0.6, 0.6, w_um=w_um, ng=ng)
    return found["id"] / w_um, found["gm"] / found["id"]


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("one, other", [((sweep.FINGER_UM, 1), (10 * sweep.FINGER_UM, 10)), ((1.0, 1), (10.0, 10))],
                         ids=["table finger, 1 and 10 fingers", "1 um fingers, 1 and 10"])
def test_width_scaling_at_one_finger_width(tmp_path, device, one, other):
    need_tools("ngspice")
    small = current_density(tmp_path / "small", device, *one)
    large = current_density(tmp_path / "large", device, *other)
    assert large[0] == pytest.approx(small[0], rel=0.02)
    assert large[1] == pytest.approx(small[1], rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's ID/W depends on the finger width "
                                       "(10 um against 1 um in one finger: NMOS +29.7 %, PMOS -11.4 % at this bias)")
@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_width_scaling_across_finger_widths(tmp_path, device):
    need_tools("ngspice")
    narrow = current_density(tmp_path / "narrow", device, 1.0, 1)
    wide = current_density(tmp_path / "wide", device, 10.0, 1)
    assert wide[0] == pytest.approx(narrow[0], rel=0.02)


# look-up and inverse query

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_look_up_on_a_grid_point_is_the_stored_value(tables, device):
    t = tables["tt", device]
    for name in sweep.QUANTITIES:
        assert t.at(name, **BIAS) == stored(t, name, BIAS["l_um"], BIAS["vgs"], BIAS["vds"], BIAS["vsb"])


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_inverse_query_on_a_grid_point_is_the_stored_bias(tables, device):
    t = tables["tt", device]
    gm_id = stored(t, "gm_id", **{k: BIAS[k] for k in ("l_um", "vgs", "vds", "vsb")})
    found = t.by_gm_id(gm_id, BIAS["l_um"], BIAS["vds"], BIAS["vsb"])
    assert found["vgs"] == pytest.approx(BIAS["vgs"], abs=1e-9)
    for name in ("id_w", "gm_gds", "ft", "cgg_w"):
        assert found[name] == pytest.approx(stored(t, name, BIAS["l_um"], BIAS["vgs"], BIAS["vds"], BIAS["vsb"]), rel=1e-6)


def test_look_up_between_grid_points(tables):
    """Halfway in VGS is the mean of the neighbours. Midway in log L, a current is their geometric
    mean (blended as a power of L) and Vth their arithmetic mean."""
    t = tables["tt", NMOS]
    low, high = (t.at("id_w", 0.5, v, 0.6, 0.0) for v in (0.6, 0.61))
    assert t.at("id_w", 0.5, 0.605, 0.6, 0.0) == pytest.approx((low + high) / 2, rel=1e-9)
    middle = math.sqrt(0.36 * 0.5)
    short, long = (t.at("id_w", length, 0.6, 0.6, 0.0) for length in (0.36, 0.5))
    assert t.at("id_w", middle, 0.6, 0.6, 0.0) == pytest.approx(math.sqrt(short * long), rel=1e-9)
    short, long = (t.at("vth", length, 0.6, 0.6, 0.0) for length in (0.36, 0.5))
    assert t.at("vth", middle, 0.6, 0.6, 0.0) == pytest.approx((short + long) / 2, rel=1e-9)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_inverse_query_between_grid_points_against_direct_simulation(tables, tmp_path, device):
    """Between every axis's grid points (L midway in log L between 0.36 and 0.5 um, as on the full grid)."""
    l_um, vds, vsb = math.sqrt(0.36 * 0.5), 0.55, 0.15
    found = tables["tt", device].by_gm_id(12.0, l_um, vds, vsb)
    direct = simulate(tmp_path, "op.sp", device, l_um, found["vgs"], vds, vsb)
    assert direct["gm"] / direct["id"] == pytest.approx(12.0, rel=0.005)
    assert found["id_w"] == pytest.approx(direct["id"] / sweep.FINGER_UM, rel=0.02)
    assert found["gm_gds"] == pytest.approx(direct["gm"] / direct["gds"], rel=0.01)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_query_by_current_against_direct_simulation(tables, tmp_path, device):
    """The bias of a given current density between every axis's grid points, as the sizing model asks it."""
    l_um, vds, vsb = math.sqrt(0.36 * 0.5), 0.55, 0.15
    density = 2e-6
    found = tables["tt", device].by_current(density, l_um, vds, vsb)
    direct = simulate(tmp_path, "op.sp", device, l_um, found["vgs"], vds, vsb)
    assert direct["id"] / sweep.FINGER_UM == pytest.approx(density, rel=0.02)
    assert found["gm_id"] == pytest.approx(direct["gm"] / direct["id"], rel=0.01)
    assert found["gm_gds"] == pytest.approx(direct["gm"] / direct["gds"], rel=0.02)
    assert found["vdsat"] == pytest.approx(direct["vdss"], rel=0.02)


def test_query_by_current_just_past_the_line_fails(tables):
    t = tables["tt", NMOS]
    top = float(line(t, "id_w", 0.5, 0.6)[-1])
    assert t.by_current(top * 0.999, 0.5, 0.6)["vgs"] == pytest.approx(1.2, abs=0.01)
    with pytest.raises(CanardError, match="lies outside"):
        t.by_current(top * 1.001, 0.5, 0.6)
    with pytest.raises(CanardError, match="must be above 0"):
        t.by_current(0.0, 0.5, 0.6)


@pytest.mark.parametrize("query, cause", [
    (("id_w", 0.129, 0.6, 0.6), "l_um = 0.129 lies outside the table's 0.13 to 0.5"),
    (("id_w", 0.501, 0.6, 0.6), "l_um = 0.501 lies outside"),
    (("id_w", 0.5, 1.201, 0.6), "vgs = 1.201 lies outside the table's 0 to 1.2"),
    (("id_w", 0.5, 0.6, -0.001), "vds = -0.001 lies outside"),
    (("id_w", 0.5, 0.6, 0.6, 0.301), "vsb = 0.301 lies outside"),
    (("gm_id", 0.5, 0.6, 0.0), "gm_id is undefined"),
    (("gm", 0.5, 0.6, 0.6), "no quantity gm"),
])
def test_look_up_past_the_grid_fails(tables, query, cause):
    with pytest.raises(CanardError, match=re.escape(cause)):
        tables["tt", NMOS].at(*query)


def test_inverse_query_past_the_largest_gm_id_fails(tables):
    t = tables["tt", NMOS]
    largest = float(np.nanmax(line(t, "gm_id", 0.5, 0.6)))
    assert t.by_gm_id(largest * 0.999, 0.5, 0.6)["vgs"] > 0
    with pytest.raises(CanardError, match="lies above the largest"):
        t.by_gm_id(largest * 1.001, 0.5, 0.6)


def test_inverse_query_past_the_smallest_gm_id_fails(tables):
    t = tables["tt", NMOS]
    smallest = float(line(t, "gm_id", 0.5, 0.6)[-1])
    assert t.by_gm_id(smallest * 1.001, 0.5, 0.6)["vgs"] == pytest.approx(1.2, abs=0.01)
    with pytest.raises(CanardError, match="lies below the smallest"):
        t.by_gm_id(smallest * 0.999, 0.5, 0.6)


# corners

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_corner_order_of_current(tables, device):
    """At VGS = VDS = 0.9 V the slow corner carries the least current and the fast one the most."""
    current = {corner: tables[corner, device].at("id_w", 0.5, 0.9, 0.9) for corner in ("tt", "ss_hot", "ff_cold")}
    assert current["ss_hot"] < current["tt"] < current["ff_cold"]
    assert doc.least(current) == ("ss_hot", current["ss_hot"])
    assert doc.least(dict(reversed(list(current.items())))) == ("ss_hot", current["ss_hot"])


@pytest.mark.parametrize("values, expect", [
    ({"tt": 3.0, "ss_hot": 2.0, "ff_cold": 4.0}, ("ss_hot", 2.0)),
    ({"ff_cold": 4.0, "ss_hot": 2.0, "tt": 3.0}, ("ss_hot", 2.0)),
    ({"tt": 2.0, "ss_hot": 2.5}, ("tt", 2.0)),
    ({"ss_hot": 2.5, "tt": 2.0}, ("tt", 2.0)),
])
def test_least_picks_the_smaller_in_either_order(values, expect):
    assert doc.least(values) == expect


def test_least_of_nothing_fails():
    with pytest.raises(CanardError, match="no value"):
        doc.least({})


def test_corners_follow_the_limits_file(tmp_path):
    found = {c.name: c for c in sweep.corners()}
    assert list(found) == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert (found["ss_hot"].process, found["ss_hot"].vdd, found["ss_hot"].temp) == ("ss", 1.08, 125)
    assert (found["sf"].vdd, found["sf"].temp, found["fs"].process) == (1.2, 27, "fs")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n')
    with pytest.raises(CanardError, match="no corner with process tt"):
        sweep.corners(limits)
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(CanardError, match="corner tt: missing key vdd"):
        sweep.corners(limits)
    limits.write_text('[[corner]\n')
    with pytest.raises(CanardError, match="not TOML"):
        sweep.corners(limits)
    with pytest.raises(CanardError, match="absent.toml"):
        sweep.corners(tmp_path / "absent.toml")


CORNERS = {"tt": {"name": '"tt"', "process": '"tt"', "vdd": "1.2", "temp": "27"},
           "ss_hot": {"name": '"ss_hot"', "process": '"ss"', "vdd": "1.08", "temp": "125"}}


def limits_with(path, key, value):
    """A limits file of two corners, the second's key set to a TOML value, or left out when the value is None."""
    text = ""
    for name, entry in CORNERS.items():
        entry = dict(entry, **{key: value}) if name == "ss_hot" else entry
        text += "[[corner]]\n" + "".join(f"{k} = {v}\n" for k, v in entry.items() if v is not None)
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, value, cause", [
    ("vdd", '"1.08 V"', "corner ss_hot: vdd = '1.08 V' is not a number"),
    ("vdd", "true", "corner ss_hot: vdd = True is not a number"),
    ("vdd", "[1.08]", "corner ss_hot: vdd = [1.08] is not a number"),
    ("vdd", "nan", "corner ss_hot: vdd = nan is not a finite number"),
    ("vdd", "inf", "corner ss_hot: vdd = inf is not a finite number"),
    ("vdd", "0", "corner ss_hot: vdd = 0 must be above 0"),
    ("vdd", "-1.08", "corner ss_hot: vdd = -1.08 must be above 0"),
    ("vdd", "1.51", "corner ss_hot: vdd = 1.51 must be at most 1.5"),
    ("vdd", None, "corner ss_hot: missing key vdd"),
    ("temp", '"125 C"', "corner ss_hot: temp = '125 C' is not a number"),
    ("temp", "nan", "corner ss_hot: temp = nan is not a finite number"),
    ("temp", "-inf", "corner ss_hot: temp = -inf is not a finite number"),
    ("temp", "-273.15", "corner ss_hot: temp = -273.15 must be above -273.15"),
    ("temp", None, "corner ss_hot: missing key temp"),
    ("process", '"xx"', "corner ss_hot: process = 'xx' is not tt, ss, ff, sf or fs"),
    ("process", "5", "corner ss_hot: process = 5 is not tt, ss, ff, sf or fs"),
    ("process", None, "corner ss_hot: missing key process"),
    ("name", '"../hot"', "corner 2: name = '../hot' is not a word of letters, digits and _ (it names a folder)"),
    ("name", '""', "corner 2: name = '' is not a word of letters, digits and _ (it names a folder)"),
    ("name", "5", "corner 2: name = 5 is not a word of letters, digits and _ (it names a folder)"),
    ("name", '"tt"', "corner 2: name = 'tt' is taken by corner 1"),
    ("name", None, "corner 2: missing key name"),
])
def test_bad_corner_value_fails_naming_corner_key_and_value(tmp_path, key, value, cause):
    with pytest.raises(CanardError) as refusal:
        sweep.corners(limits_with(tmp_path / "limits.toml", key, value))
    assert str(refusal.value) == f"limits file {tmp_path / 'limits.toml'}: {cause}"


@pytest.mark.parametrize("key, value", [("vdd", "1.5"), ("vdd", "1"), ("temp", "-273"), ("temp", "200")])
def test_corner_values_at_their_limits_are_read(tmp_path, key, value):
    found = {c.name: c for c in sweep.corners(limits_with(tmp_path / "limits.toml", key, value))}
    assert getattr(found["ss_hot"], key) == float(value)


@pytest.mark.parametrize("text, cause", [
    ("corner = 5\n", "corner = 5 is not a list of [[corner]] tables"),
    ("corner = [5]\n", "corner 1: 5 is not a table"),
])
def test_garbled_corner_list_fails(tmp_path, text, cause):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(CanardError) as refusal:
        sweep.corners(limits)
    assert str(refusal.value) == f"limits file {limits}: {cause}"


def test_gmid_build_names_the_bad_value(tmp_path, capsys):
    limits = limits_with(tmp_path / "limits.toml", "vdd", '"1.08 V"')
    assert cli.main(["gmid", "build", "--limits", str(limits), "--tables", str(tmp_path / "gmid")]) == 2
    assert capsys.readouterr().err == f"canard gmid: limits file {limits}: corner ss_hot: vdd = '1.08 V' is not a number\n"
    assert not (tmp_path / "gmid").exists()


def test_gm_id_modules_import_one_way():
    """No module of the gm/ID package imports, at any depth, one that imports it back."""
    package = ROOT / "canard" / "gmid"
    imports = {}
    for path in package.glob("*.py"):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                found |= {node.module} if node.module else {alias.name for alias in node.names}
        imports[path.stem] = found & {p.stem for p in package.glob("*.py")}

    def reached(start):
        seen, todo = set(), list(imports[start])
        while todo:
            name = todo.pop()
            if name not in seen:
                seen.add(name)
                todo += imports[name]
        return seen

    circles = sorted(name for name in imports if name in reached(name))
    assert not circles, f"modules in an import circle: {', '.join(circles)} ({imports})"


def test_supply_off_the_grid_fails():
    with pytest.raises(CanardError, match="not a whole number of 0.02 V steps"):
        sweep.Grid().axis(0.02, 1.25)


# missing kit, failed run, garbled table

def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CanardError, match="PDK_ROOT is not set"):
        sweep.build(out=tmp_path, grid=SMALL, only=["tt"], progress=io.StringIO())


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(CanardError, match="kit nokit is not under PDK_ROOT"):
        sweep.build(out=tmp_path, grid=SMALL, only=["tt"], kit="nokit", progress=io.StringIO())


def test_unknown_corner_and_device_fail(tmp_path):
    with pytest.raises(CanardError, match="no corner hot"):
        sweep.build(out=tmp_path, only=["tt", "hot"], progress=io.StringIO())
    with pytest.raises(CanardError, match="no device sg13_hv_nmos"):
        sweep.build(out=tmp_path, devices=["sg13_hv_nmos"], progress=io.StringIO())


def test_failed_run_stops_the_build_and_names_its_log(tmp_path, monkeypatch):
    need_tools("ngspice")
    monkeypatch.setitem(sweep.DEVICES, "sg13_lv_broken", +1)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / f"{NMOS}.npz").write_text("an earlier build's table")
    with pytest.raises(CanardError) as caught:
        sweep.build(out=tmp_path, grid=SMALL, only=["tt"], devices=[NMOS, "sg13_lv_broken"], jobs=2,
                    progress=io.StringIO())
    assert "sg13_lv_broken" in str(caught.value) and "no table was written" in str(caught.value)
    log = re.search(r"see (\S+sweep\.log)", str(caught.value))[1]
    assert os.path.isfile(log)
    assert not list(tmp_path.rglob("*.npz"))


@pytest.mark.parametrize("old, new, cause", [
    (" 0.02\nwrite", " 0.04\nwrite", "points"),
    ("alter vb dc=-0.3", "alter vb dc=-0.2", "the swept voltages are not the grid's"),
])
def test_sweep_off_its_grid_fails(tmp_path, monkeypatch, old, new, cause):
    need_tools("ngspice")
    original = sweep.deck
    monkeypatch.setattr(sweep, "deck", lambda *args: original(*args).replace(old, new))
    with pytest.raises(CanardError, match=re.escape(cause)):
        sweep.build(out=tmp_path, grid=SMALL, only=["tt"], devices=[NMOS], progress=io.StringIO())
    assert not list(tmp_path.rglob("*.npz"))


def test_table_that_would_not_load_is_not_written(tmp_path, monkeypatch):
    need_tools("ngspice")
    original = sweep.quantities

    def with_a_hole(op, width_um):
        found = original(op, width_um)
        found["vth"][0, 10, 10] = np.nan
        return found

    monkeypatch.setattr(sweep, "quantities", with_a_hole)
    with pytest.raises(CanardError, match=r"vth holds a value that is not a number; no table was written"):
        sweep.build(out=tmp_path, grid=SMALL, only=["tt"], devices=[NMOS], progress=io.StringIO())
    assert not list(tmp_path.rglob("*.npz"))


@pytest.fixture()
def raw_file(tmp_path):
    need_tools("ngspice")
    simulate(tmp_path, "linear.sp", NMOS, 0.5, vgs=1.2, vds=0.02, VG_STEP=0.1)
    return tmp_path / "linear.raw"


def test_raw_file_is_read(raw_file):
    fields, vectors = spice.read_raw(raw_file)
    assert fields["Plotname"].startswith("DC") and len(vectors["v(g)"]) == 13
    assert vectors["v(g)"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("damage, cause", [
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda data: data.replace(b"No. Points:", b"No. Rows:"), "no variable or point count"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex data"),
    (lambda data: re.sub(rb"No\. Variables: (\d+)", lambda m: b"No. Variables: %d" % (int(m[1]) + 1), data),
     "variables listed"),
])
def test_garbled_raw_file_fails(raw_file, damage, cause):
    raw_file.write_bytes(damage(raw_file.read_bytes()))
    with pytest.raises(CanardError, match=re.escape(cause)):
        spice.read_raw(raw_file)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(CanardError, match="absent.raw"):
        spice.read_raw(tmp_path / "absent.raw")


@pytest.fixture()
def good_table(tables, tmp_path):
    path = tmp_path / "good.npz"
    shutil.copy(tables["tt", NMOS].path, path)
    return path


def rewrite(path, change):
    with np.load(path) as stored_file:
        arrays = {name: stored_file[name] for name in stored_file.files}
    change(arrays)
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


def drop_meta_key(arrays):
    meta = json.loads(str(arrays["meta"]))
    del meta["corner"]
    arrays["meta"] = np.array(json.dumps(meta))


def put_nan(arrays):
    arrays["id_w"][0, 0, 5, 5] = np.nan


@pytest.mark.parametrize("change, cause", [
    (lambda a: a.pop("sid_w"), "no quantity sid_w"),
    (lambda a: a.pop("meta"), "no meta record"),
    (lambda a: a.update(meta=np.array("{corner")), "meta record is not JSON"),
    (drop_meta_key, "meta record lacks corner"),
    (lambda a: a.update(vgs=a["vgs"][::-1]), "axis vgs is not a rising list"),
    (lambda a: a.update(gm_gds=a["gm_gds"][:, :, :, :-1]), "gm_gds has shape"),
    (put_nan, "id_w holds a value that is not a number"),
    (lambda a: a.update(vds=a["vds"] * 0.9), "do not end at the corner's supply"),
])
def test_garbled_table_fails(good_table, change, cause):
    rewrite(good_table, change)
    with pytest.raises(CanardError, match=re.escape(cause)):
        table.load(good_table)


def test_truncated_table_fails(good_table):
    data = good_table.read_bytes()
    good_table.write_bytes(data[: len(data) // 2])
    with pytest.raises(CanardError, match="truncated or not a table"):
        table.load(good_table)


def test_text_in_place_of_a_table_fails(good_table):
    good_table.write_text("gm/ID\n")
    with pytest.raises(CanardError, match="truncated or not a table"):
        table.load(good_table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CanardError, match="no such file"):
        table.open_table(NMOS, "tt", tmp_path)


def test_table_records_its_grid_corner_device_and_kit(tables):
    t = tables["ss_hot", PMOS]
    assert (t.meta["device"], t.meta["corner"], t.meta["process"], t.meta["vdd"], t.meta["temp"]) == (PMOS, "ss_hot", "ss", 1.08, 125)
    assert t.meta["finger_um"] == sweep.FINGER_UM and t.meta["simulator"].startswith("ngspice")
    assert t.meta["kit"]["kit"] == "ihp-sg13g2" and len(t.meta["kit"]["sha256"]) == len(sweep.KIT_FILES)
    assert list(t.axes["l_um"]) == [0.13, 0.5] and t.axes["vgs"][-1] == 1.08 and len(t.axes["vds"]) == 55
