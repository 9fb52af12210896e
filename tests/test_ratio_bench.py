import re
import subprocess
import sys
from dataclasses import replace

import pytest

from canard import netlist, params
from conftest import ROOT, need_tools, pdk_root

BENCH = ROOT / "benches" / "ratio.py"


def header(folder, mismatch=False, seed=1):
    path = folder / "header.spice"
    section = "cap_typ_mismatch" if mismatch else "cap_typ"
    path.write_text(f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {section}\n"
                    f".option seed={seed}\n.temp 27\n")
    return path


def plain_header(folder):
    # the refusals stop before a simulation, so their header needs no kit
    path = folder / "header.spice"
    path.write_text(".temp 27\n")
    return path


def schematic(folder, **changes):
    array = replace(params.Array(unit_um=10.8, n_cs1=4, n_cs2=4, n_cf=8), **changes)
    path = folder / "cap_array.spice"
    path.write_text(netlist.cap_array(array))
    return path, array


def run(netlist_path, header_path, folder):
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(netlist_path), "--header", str(header_path), "--dir", str(folder)],
                          capture_output=True, text=True)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, values


def test_unit_capacitance_against_kit_formula(tmp_path):
    """Hand value: C = 1.5 fF/um2 x w^2 + 0.04 fF/um x 4w (cmim_caspec and CJSW of the kit's cap_cmim)."""
    need_tools("ngspice")
    spice, array = schematic(tmp_path)
    done, values = run(spice, header(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    w = array.unit_um
    hand = 1.5 * w * w + 0.04 * 4 * w            # fF
    assert hand == pytest.approx(176.688, abs=1e-3)
    assert values["c_cs1_p_ff"] / array.n_cs1 == pytest.approx(hand, rel=1e-3)
    assert values["c_cf_n_ff"] / array.n_cf == pytest.approx(hand, rel=1e-3)
    assert values["err_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("changes, hand", [
    ({"n_cs1": 5}, 12.5),        # (5 + 4) / 8 - 1 = +12.5 % with equal units
    ({"n_cf": 9}, -100 / 9),     # 8 / 9 - 1 = -11.11 %: a swapped sense would print +12.5 %
], ids=["cs1_one_unit_larger", "cf_one_unit_larger"])
def test_one_unit_larger_against_hand_value(tmp_path, changes, hand):
    need_tools("ngspice")
    spice, _ = schematic(tmp_path, **changes)
    done, values = run(spice, header(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["err_p_pct"] == pytest.approx(hand, abs=1e-3)
    assert values["err_n_pct"] == pytest.approx(hand, abs=1e-3)
    assert values["err_pct"] == pytest.approx(hand, abs=1e-3)


def test_mismatch_samples_are_fixed_by_seed(tmp_path):
    need_tools("ngspice")
    spice, _ = schematic(tmp_path)
    seen = []
    for seed in (3, 3, 4):
        folder = tmp_path / f"run{len(seen)}"
        folder.mkdir()
        done, values = run(spice, header(folder, mismatch=True, seed=seed), folder)
        assert done.returncode == 0, done.stderr
        seen.append(values["err_pct"])
    assert seen[0] == seen[1]
    assert seen[0] != seen[2]
    assert 0 < abs(seen[0]) < 1.0   # sigma of one side is about 0.05 %


@pytest.mark.parametrize("errors, worst", [({"p": 0.1, "n": -0.2}, -0.2), ({"p": -0.2, "n": 0.1}, -0.2),
                                           ({"p": 0.3, "n": -0.2}, 0.3), ({"p": -0.2, "n": 0.3}, 0.3)])
def test_worst_side_in_both_orders(errors, worst):
    sys.path.insert(0, str(BENCH.parent))
    import ratio
    assert ratio.worst(errors) == worst
    assert ratio.worst(dict(reversed(list(errors.items())))) == worst


def test_missing_netlist_fails(tmp_path):
    done, values = run(tmp_path / "absent.spice", plain_header(tmp_path), tmp_path)
    assert done.returncode != 0 and "absent.spice" in done.stderr and "err_pct" not in values


def test_missing_header_fails(tmp_path):
    spice, _ = schematic(tmp_path)
    done, values = run(spice, tmp_path / "absent_header.spice", tmp_path)
    assert done.returncode != 0 and "header" in done.stderr and "err_pct" not in values


@pytest.mark.parametrize("text, cause", [
    ("* nothing here\n", "no subcircuit cap_array"),
    (".subckt cap_array a b c\n.ends\n", "has ports a b c"),
    (".subckt cap_array sum_p sum_n cs1_p cs2_p cf_p cs1_n cs2_n cf_n vss\nR1 sum_p cs1_p 1k\n.ends\n", "holds no cap_cmim"),
])
def test_garbled_netlist_fails(tmp_path, text, cause):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    done, values = run(path, plain_header(tmp_path), tmp_path)
    assert done.returncode != 0 and cause in done.stderr and "err_pct" not in values


def test_group_with_no_capacitance_fails(tmp_path):
    """A group not connected to its summing node reads 0 F: a failure, never an error of -100 %."""
    need_tools("ngspice")
    spice, _ = schematic(tmp_path)
    spice.write_text(spice.read_text().replace("Xcf_p sum_p cf_p", "Xcf_p vss cf_p"))
    done, values = run(spice, header(tmp_path), tmp_path)
    assert done.returncode != 0 and "not a positive capacitance" in done.stderr and "err_pct" not in values


def test_parasitics_against_hand_values(tmp_path):
    """Plain capacitors added to the 4/4/8 schematic: each printed parasitic against its hand sum."""
    need_tools("ngspice")
    spice, array = schematic(tmp_path)
    added = {("sum_p", "vss"): 100, ("sum_n", "vss"): 90, ("sum_p", "sum_n"): 50, ("sum_p", "cs2_n"): 5,
             ("cf_p", "vss"): 30, ("cf_n", "vss"): 20, ("cf_p", "cs1_n"): 7, ("cf_n", "cs1_p"): 3,
             ("cs1_p", "vss"): 11, ("cs2_n", "sum_p"): 0, ("cs1_n", "sum_p"): 4, ("cs1_p", "cs2_n"): 6}
    lines = [f"Cw{k} {a} {b} {value}f" for k, ((a, b), value) in enumerate(added.items()) if value]
    spice.write_text(spice.read_text().replace(".ends", "\n".join(lines) + "\n.ends", 1))
    done, values = run(spice, header(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    unit = 1.5 * array.unit_um ** 2 + 0.04 * 4 * array.unit_um
    cs, cf = 8 * unit, 8 * unit
    # p: to vss 100, the bridge twice, cs2_n 5, cs1_n 4; n: to vss 90, the bridge twice
    hand = {"bridge_ff": 50, "sum_vss_p_ff": 100, "sum_vss_n_ff": 90, "cp_p_ff": 100 + 2 * 50 + 5 + 4,
            "cp_n_ff": 90 + 2 * 50, "cf_vss_p_ff": 30, "cf_vss_n_ff": 20, "cf_cross_p_ff": 7, "cf_cross_n_ff": 3,
            "in_load_p_ff": 30 + 11, "in_load_n_ff": 20 + 5 + 4, "in_cross_ff": 7 + 3 + 6,
            "beta_p": cf / (cs + cf + 209), "beta_n": cf / (cs + cf + 190)}
    for key, value in hand.items():
        assert values[key] == pytest.approx(value, rel=2e-4, abs=1e-3), key
    assert values["beta_p"] < values["beta_n"]
