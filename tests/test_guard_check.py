import subprocess
import sys

import klayout.db as db
import pytest

from canard import CanardError
from canard.check import guard
from canard.layout import kit
from conftest import ROOT, pdk_root

SCHEMATIC = """.subckt pair inp inn vss
*.pair XMa XMb
XMa d1 inp tail vss sg13_lv_nmos w=1u l=0.2u ng=2
XMb d2 inn tail vss sg13_lv_nmos w=1u l=0.2u ng=2
XMt tail clk vss vss sg13_lv_nmos w=1u l=0.2u ng=1
.ends pair
"""
ROW = ["vss", "inp", "inn", "inn", "inp", "vss"]


def draw(tmp_path, row=ROW, ring="ptap", gap=False, tie="vss", pitch=1.0, shifts=None):
    """A row of gate fingers (1 um wide, 0.2 um long) across one active strip, each gate labelled on
    Metal1 through a contact, inside a ring of tap 0.5 um wide."""
    pdk_root()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*kit.layer(f"{layer}.drawing"))).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    def label(x, y, text):
        top.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    width = len(row) * pitch
    box("Activ", 0, 0, width, 1)
    for k, net in enumerate(row):
        x = (k + 0.5) * pitch + (shifts or {}).get(k, 0.0)
        box("GatPoly", x - 0.1, -0.2, x + 0.1, 1.6)
        box("Cont", x - 0.08, 1.3, x + 0.08, 1.46)
        box("Metal1", x - 0.15, 1.25, x + 0.15, 1.51)
        label(x, 1.38, net)
    x0, y0, x1, y1 = -1.5, -1.5, width + 1.5, 3.0
    strips = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    if gap:
        strips[1] = (x0, y1 - 0.5, width / 2 - 0.3, y1)
        strips.append((width / 2 + 0.3, y1 - 0.5, x1, y1))
    for strip in strips:
        box("Activ", *strip)
        box("pSD" if ring == "ptap" else "NWell", *strip)
    if tie:
        box("Cont", x0 + 0.17, y0 + 0.17, x0 + 0.33, y0 + 0.33)
        box("Metal1", x0 + 0.1, y0 + 0.1, x0 + 0.4, y0 + 0.4)
        label(x0 + 0.25, y0 + 0.25, tie)
    gds, spice = tmp_path / "pair.gds", tmp_path / "pair.spice"
    layout.write(str(gds))
    spice.write_text(SCHEMATIC)
    return gds, spice


def test_pairs_from_the_schematic(tmp_path):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    devices, pairs = guard.read_mos(tmp_path / "s.spice", "pair")
    assert len(devices) == 3
    assert [(a.name, b.name) for a, b in pairs] == [("XMa", "XMb")]


@pytest.mark.parametrize("line, cause", [("*.pair XMa XMz", "names XMz, which is not a device"),
                                         ("*.pair XMa", "a pair line names two devices")])
def test_pair_line_naming_no_device_fails(tmp_path, line, cause):
    (tmp_path / "s.spice").write_text(SCHEMATIC.replace("*.pair XMa XMb", line))
    with pytest.raises(CanardError, match=cause):
        guard.read_mos(tmp_path / "s.spice", "pair")


def test_unlike_pair_fails(tmp_path):
    gds, spice = draw(tmp_path)
    spice.write_text(SCHEMATIC.replace("XMb d2 inn tail vss sg13_lv_nmos w=1u", "XMb d2 inn tail vss sg13_lv_nmos w=1.1u"))
    report = guard.check(gds, spice, "pair")
    assert not report.passed and "differ in kind, size or body" in report.text()


def test_schematic_without_a_pair_fails(tmp_path):
    gds, spice = draw(tmp_path)
    spice.write_text(SCHEMATIC.replace("*.pair XMa XMb\n", ""))
    report = guard.check(gds, spice, "pair")
    assert not report.passed and "names no matched pair" in report.text()


def test_good_pair_passes(tmp_path):
    report = guard.check(*draw(tmp_path), "pair")
    assert report.passed, report.text()
    assert "dummies at both ends, closed ptap ring on vss" in report.text()


def test_opened_ring_fails(tmp_path):
    report = guard.check(*draw(tmp_path, gap=True), "pair")
    assert not report.passed and "guard ring open" in report.text()


def test_untied_ring_fails(tmp_path):
    report = guard.check(*draw(tmp_path, tie=None), "pair")
    assert not report.passed and "guard ring untied" in report.text()


def test_ring_tied_to_another_net_fails(tmp_path):
    report = guard.check(*draw(tmp_path, tie="vdd"), "pair")
    assert not report.passed and "guard ring untied (ptap ring on vdd, not on vss)" in report.text()


def test_ntap_ring_around_nmos_fails(tmp_path):
    report = guard.check(*draw(tmp_path, ring="ntap"), "pair")
    assert not report.passed and "wrong type (ntap around nmos)" in report.text()


@pytest.mark.parametrize("row, side", [(ROW[:-1], "right"), (ROW[1:], "left")])
def test_missing_dummy_fails(tmp_path, row, side):
    report = guard.check(*draw(tmp_path, row=row), "pair")
    assert not report.passed and f"no dummy finger at the {side} end" in report.text()


def test_dummy_on_a_signal_gate_fails(tmp_path):
    report = guard.check(*draw(tmp_path, row=["clk"] + ROW[1:]), "pair")
    assert not report.passed and "the finger at the left end is not a dummy" in report.text()


def test_finger_count_against_the_schematic(tmp_path):
    report = guard.check(*draw(tmp_path, row=["vss", "inp", "inn", "inn", "vss"]), "pair")
    assert not report.passed and "1 and 2 gate fingers in the layout, 2 each in the schematic" in report.text()


def test_missing_and_garbled_inputs_fail(tmp_path):
    gds, spice = draw(tmp_path)
    with pytest.raises(CanardError, match="no such file"):
        guard.check(tmp_path / "absent.gds", spice, "pair")
    with pytest.raises(CanardError, match="no cell other"):
        (tmp_path / "other.spice").write_text(SCHEMATIC.replace("subckt pair", "subckt other").replace("ends pair", "ends other"))
        guard.check(gds, tmp_path / "other.spice", "other")
    spice.write_text(SCHEMATIC.replace("sg13_lv_nmos w=1u l=0.2u ng=1", "resistor r=1k"))
    with pytest.raises(CanardError, match="unparsed line"):
        guard.check(gds, spice, "pair")
    spice.write_text(SCHEMATIC.replace("w=1u l=0.2u ng=2", "w=1u ng=2", 1))
    with pytest.raises(CanardError, match="XMa has no l="):
        guard.check(gds, spice, "pair")
    spice.write_text(".subckt pair inp inn vss\n.ends pair\n")
    with pytest.raises(CanardError, match="holds no MOS device"):
        guard.check(gds, spice, "pair")


@pytest.mark.parametrize("row, apart", [(["vss", "inp", "inp", "inn", "inn", "vss"], "2.000"),
                                        (["vss", "inn", "inn", "inp", "inp", "vss"], "2.000")])
def test_pair_off_its_common_centroid_fails(tmp_path, row, apart):
    report = guard.check(*draw(tmp_path, row=row), "pair")
    assert not report.passed and f"centroids {apart} um apart" in report.text()


@pytest.mark.parametrize("shift, passed", [(0.018, True), (0.022, False)])
def test_centroid_just_inside_and_past(tmp_path, shift, passed):
    # moving one of inp's two fingers by s moves inp's centroid by s/2 against the slack of 0.01 um
    report = guard.check(*draw(tmp_path, shifts={4: shift}), "pair")
    assert report.passed is passed, report.text()


@pytest.mark.parametrize("gap, code", [(False, 0), (True, 1)])
def test_command_runs_the_ring_check_on_a_mos_cell(tmp_path, gap, code):
    gds, spice = draw(tmp_path, gap=gap)
    done = subprocess.run([sys.executable, "-m", "canard", "check", "--cell", "pair", "--gds", str(gds),
                           "--schematic", str(spice)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code, done.stdout + done.stderr
    assert ("dummies at both ends, closed ptap ring on vss" in done.stdout) is (not gap)


def test_bank_schematic_names_both_pairs_of_every_comparator(tmp_path):
    from canard import netlist, params
    from conftest import CASES
    path = tmp_path / "cmp_bank.spice"
    path.write_text(netlist.cmp_bank(params.comparator(CASES / "comparator" / "sizing_provisional.json")))
    devices, pairs = guard.read_mos(path, "cmp_bank")
    assert len(devices) == 5 * len(params.COMPARATOR_ROLES)
    assert sorted((a.gate, b.gate) for a, b in pairs) == sorted(
        (f"{p}{k}", f"{n}{k}") for k in range(5) for p, n in (("inp", "inn"), ("refn", "refp")))
