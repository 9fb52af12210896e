import subprocess
import sys

import pytest

from canard import CanardError
from canard.check import layout as checker
from conftest import CASES, ROOT, need_tools, read_case, render_case

CASE_FILES = sorted((CASES / "checker").glob("*.txt"))


@pytest.mark.parametrize("path", CASE_FILES, ids=[p.stem for p in CASE_FILES])
def test_case(path, tmp_path):
    expect, groups, rows = read_case(path)
    gds, spice = render_case(rows, groups, tmp_path)
    report = checker.check(gds, spice, "arr")
    if expect == "pass":
        assert report.passed, report.text()
    else:
        assert expect.startswith("fail ")
        assert not report.passed, report.text()
        assert expect[5:] in report.text(), report.text()


def test_hand_value_of_centroid(tmp_path):
    """The printed offset against the hand value of centroid_past_tolerance_first.txt: 1.25 steps."""
    _, groups, rows = read_case(CASES / "checker" / "centroid_past_tolerance_first.txt")
    report = checker.check(*render_case(rows, groups, tmp_path), "arr")
    assert "centroid of a: -1.250 cols, +0.000 rows" in report.text()
    assert "centroid of b: +0.833 cols" in report.text()


def test_tolerance_is_a_parameter(tmp_path):
    _, groups, rows = read_case(CASES / "checker" / "centroid_past_tolerance_first.txt")
    gds, spice = render_case(rows, groups, tmp_path)
    assert checker.check(gds, spice, "arr", tolerance=1.25).passed
    assert not checker.check(gds, spice, "arr", tolerance=1.24).passed


def test_drawn_array_passes(tmp_path):
    need_tools("klayout")
    gds, spice = tmp_path / "cap_array.gds", tmp_path / "cap_array.spice"
    for step, out in (("layout", gds), ("netlist", spice)):
        done = subprocess.run([sys.executable, "-m", "canard", step, "--cell", "cap_array", "--out", str(out),
                               "--sizing", str(CASES / "checker" / "sizing_4_4_8.json")],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    report = checker.check(gds, spice, "cap_array")
    assert report.passed, report.text()
    assert "dummy ring closed: 28 dummy units" in report.text()


def test_missing_gds_fails(tmp_path):
    _, groups, rows = read_case(CASES / "checker" / "good.txt")
    _, spice = render_case(rows, groups, tmp_path)
    with pytest.raises(CanardError, match="no such file"):
        checker.check(tmp_path / "absent.gds", spice, "arr")


def test_garbled_gds_fails(tmp_path):
    _, groups, rows = read_case(CASES / "checker" / "good.txt")
    gds, spice = render_case(rows, groups, tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(CanardError, match="not a readable GDS"):
        checker.check(gds, spice, "arr")


def test_missing_schematic_fails(tmp_path):
    _, groups, rows = read_case(CASES / "checker" / "good.txt")
    gds, _ = render_case(rows, groups, tmp_path)
    with pytest.raises(CanardError, match="No such file"):
        checker.check(gds, tmp_path / "absent.spice", "arr")


def test_garbled_schematic_fails(tmp_path):
    _, groups, rows = read_case(CASES / "checker" / "good.txt")
    gds, spice = render_case(rows, groups, tmp_path)
    spice.write_text(spice.read_text().replace("cap_cmim", "cap_cmim_typo", 1))
    with pytest.raises(CanardError, match="unparsed line"):
        checker.check(gds, spice, "arr")
    spice.write_text(".subckt arr sum vss a b\nXa sum a cap_cmim w=10u l=10u m=4\n")
    with pytest.raises(CanardError, match="ending in .ends"):
        checker.check(gds, spice, "arr")


def test_wrong_cell_fails(tmp_path):
    _, groups, rows = read_case(CASES / "checker" / "good.txt")
    gds, spice = render_case(rows, groups, tmp_path)
    with pytest.raises(CanardError, match="no cell other"):
        checker.read_units(gds, "other")
    with pytest.raises(CanardError, match="no subcircuit other"):
        checker.read_schematic(spice, "other")


def test_cli_exit_codes(tmp_path):
    """canard check: 0 on a pass, 1 on a failed check, 2 when it can't run."""
    from canard import cli
    codes = {}
    for name in ("good", "ring_removed"):
        _, groups, rows = read_case(CASES / "checker" / f"{name}.txt")
        folder = tmp_path / name
        folder.mkdir()
        gds, spice = render_case(rows, groups, folder)
        codes[name] = cli.main(["check", "--cell", "arr", "--gds", str(gds), "--schematic", str(spice)])
    codes["absent"] = cli.main(["check", "--cell", "arr", "--gds", str(tmp_path / "absent.gds"), "--schematic", str(spice)])
    assert codes == {"good": 0, "ring_removed": 1, "absent": 2}
