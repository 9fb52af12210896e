import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from canard.layout import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UNIT = 10.0     # um, a case's MIM unit
PITCH = 12.0    # um


def pdk_root():
    """$PDK_ROOT as a path. A test that needs the kit fails here when the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set: this test needs the kit {kit.KIT} (set PDK_ROOT to the folder that holds it)")
    if not Path(root, kit.KIT).is_dir():
        pytest.fail(f"kit {kit.KIT} is not under PDK_ROOT ({root}): this test needs it")
    return Path(root)


def need_tools(*names):
    missing = [name for name in names if not shutil.which(name)]
    if missing:
        pytest.fail(f"tool not on PATH: {', '.join(missing)}")  # a test that can't run fails; it is never skipped
    pdk_root()


def read_case(path):
    """(expectation, schematic groups or None, rows of the map top first) of a checker case file."""
    expect, groups, rows = None, None, []
    for line in Path(path).read_text().split("\n"):
        if m := re.match(r"#\s*expect:\s*(.*)", line):
            expect = m[1].strip()
        elif m := re.match(r"#\s*schematic:\s*(.*)", line):
            groups = m[1].split()
        elif line.strip() and not line.startswith("#"):
            rows.append(line.split())
    assert expect and rows, f"{path}: a case needs an 'expect:' line and a map"
    return expect, groups, rows


def render_case(rows, groups, folder, cell="arr"):
    """Writes arr.gds and arr.spice for a map: '.' a dummy (both plates on vss), '_' nothing,
    a letter a unit of group letter (top plate on 'sum', bottom plate on net letter)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    lay = {name: layout.layer(*kit.layer(name)) for name in
           ("MIM.drawing", "Vmim.drawing", "TopMetal1.drawing", "TopMetal1.text", "Metal5.drawing", "Metal5.text")}
    counts = {}
    for r, row in enumerate(reversed(rows)):
        for c, mark in enumerate(row):
            if mark == "_":
                continue
            x, y = c * PITCH, r * PITCH
            box = db.DBox(x, y, x + UNIT, y + UNIT)
            top.shapes(lay["MIM.drawing"]).insert(box)
            top.shapes(lay["Vmim.drawing"]).insert(db.DBox(x + 4.8, y + 4.8, x + 5.2, y + 5.2))
            top.shapes(lay["TopMetal1.drawing"]).insert(box)
            top.shapes(lay["Metal5.drawing"]).insert(box.enlarged(0.6, 0.6))
            topnet, bottom = ("vss", "vss") if mark == "." else ("sum", mark)
            top.shapes(lay["TopMetal1.text"]).insert(db.DText(topnet, db.DTrans(x + 1, y + 1)))
            top.shapes(lay["Metal5.text"]).insert(db.DText(bottom, db.DTrans(x - 0.3, y - 0.3)))
            if mark != ".":
                counts[mark] = counts.get(mark, 0) + 1
    gds = Path(folder) / f"{cell}.gds"
    layout.write(str(gds))
    listed = groups or sorted(counts)
    nets = sorted(set(listed))
    lines = [f".subckt {cell} sum vss {' '.join(nets)}"]
    lines += [f"X{g} sum {g} cap_cmim w={UNIT:g}u l={UNIT:g}u m={counts.get(g, 1)}" for g in listed]
    spice = Path(folder) / f"{cell}.spice"
    spice.write_text("\n".join(lines + [f".ends {cell}", ""]))
    return gds, spice
