import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import CanardError, spice
from ..layout import kit

# conductors bottom to top, each with the cut above it; MIM (the top plate) joins TopMetal1 through Vmim
STACK = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
         ("Metal5", "TopVia1"), ("TopMetal1", "TopVia2"), ("TopMetal2", None)]
GRID_SLACK_UM = 0.005


@dataclass
class Unit:
    x: float            # centre, um
    y: float
    top: str
    bottom: str
    col: int = 0
    row: int = 0

    @property
    def dummy(self):
        # a unit with both plates on one net is a dummy, as LVS treats a shorted device
        return self.top == self.bottom


@dataclass
class Report:
    cell: str
    lines: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def text(self):
        verdict = "PASS" if self.passed else "FAIL"
        return "\n".join([*self.lines, *(f"FAIL: {p}" for p in self.problems), f"layout check {self.cell}: {verdict}"])


def read_schematic(path, cell):
    """{(top net, bottom net): units} of the cap_cmim lines in subcircuit `cell`, and its ports."""
    ports, body, _ = spice.subckt(path, cell, "schematic")
    groups = {}
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if not (words[0][0] in "xX" and len(words) >= 4 and words[3] == "cap_cmim"):
            raise CanardError(f"schematic {path}: unparsed line in {cell}: {line}")
        m = 1
        for word in words[4:]:
            key, _, value = word.partition("=")
            if key.lower() == "m":
                if not value.isdigit() or int(value) < 1:
                    raise CanardError(f"schematic {path}: bad multiplier in {line}")
                m = int(value)
        key = (words[1], words[2])
        groups[key] = groups.get(key, 0) + m
    if not groups:
        raise CanardError(f"schematic {path}: {cell} holds no cap_cmim")
    return groups, ports


def open_cell(path, cell):
    """(layout, top cell, a LayoutToNetlist on it) of a GDS; a missing file, an unreadable GDS or
    a missing cell fails."""
    if not Path(path).is_file():
        raise CanardError(f"layout {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CanardError(f"layout {path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise CanardError(f"layout {path}: no cell {cell}")
    return layout, top, db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))


def read_units(path, cell):
    """The MIM units of the GDS's cell `cell`, with their plates' net names."""
    layout, top, l2n = open_cell(path, cell)

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*kit.layer(f"{name}.drawing")), name)

    metals, cuts = {}, {}
    for metal, cut in STACK:
        metals[metal] = polygons(metal)
        l2n.connect(metals[metal])
        text = l2n.make_text_layer(layout.layer(*kit.layer(f"{metal}.text")), f"{metal}_text")
        l2n.connect(metals[metal], text)
        if cut:
            cuts[metal] = polygons(cut)
            l2n.connect(cuts[metal])
    for i, (metal, cut) in enumerate(STACK[:-1]):
        l2n.connect(metals[metal], cuts[metal])
        l2n.connect(cuts[metal], metals[STACK[i + 1][0]])
    mim, vmim = polygons("MIM"), polygons("Vmim")
    l2n.connect(mim)
    l2n.connect(vmim)
    l2n.connect(mim, vmim)
    l2n.connect(vmim, metals["TopMetal1"])
    l2n.extract_netlist()

    dbu = layout.dbu
    units = []
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("MIM.drawing")))).merged()
    for polygon in region.each():
        box = polygon.bbox()
        centre = db.DPoint(box.center().x * dbu, box.center().y * dbu)

        def net_at(layer):
            net = l2n.probe_net(layer, centre)
            return (net.expanded_name() if net.name else "") if net else ""

        units.append(Unit(centre.x, centre.y, net_at(mim), net_at(metals["Metal5"])))
    if not units:
        raise CanardError(f"layout {path}: cell {cell} has no MIM unit")
    return units


def grid_index(values, what):
    """Pitch and the index of each value on a regular grid through all of them."""
    distinct = sorted({round(v / GRID_SLACK_UM) * GRID_SLACK_UM for v in values})
    if len(distinct) == 1:
        return 0.0, {round(v / GRID_SLACK_UM) * GRID_SLACK_UM: 0 for v in values}
    pitch = min(b - a for a, b in zip(distinct, distinct[1:]))
    index = {}
    for v in distinct:
        steps = (v - distinct[0]) / pitch
        if abs(steps - round(steps)) * pitch > GRID_SLACK_UM:
            raise CanardError(f"units are not on one grid in {what}: {v:.3f} um is off the {pitch:.3f} um pitch")
        index[v] = round(steps)
    return pitch, index


def check(gds, schematic, cell, tolerance=1.0):
    """Reads only the GDS and the schematic, never the generator's notes. Every unit must lie on one
    grid, every group must have its count, the ring one step outside the active units must hold
    dummies only, and each group's centroid must lie within `tolerance` grid steps of the active
    units' centre in each axis."""
    report = Report(cell)
    groups, _ = read_schematic(schematic, cell)
    units = read_units(gds, cell)
    px, xi = grid_index([u.x for u in units], "x")
    py, yi = grid_index([u.y for u in units], "y")
    for u in units:
        u.col = xi[round(u.x / GRID_SLACK_UM) * GRID_SLACK_UM]
        u.row = yi[round(u.y / GRID_SLACK_UM) * GRID_SLACK_UM]
    at = {(u.row, u.col): u for u in units}
    active = [u for u in units if not u.dummy]
    report.lines.append(f"{cell}: {len(units)} MIM units, {len(active)} active, pitch {px:.3f} x {py:.3f} um")
    for u in units:
        if not u.top or not u.bottom:
            report.problems.append(f"unit at ({u.x:.3f}, {u.y:.3f}) um has a plate on an unlabelled net")
    found = {}
    for u in active:
        found[(u.top, u.bottom)] = found.get((u.top, u.bottom), 0) + 1
    for key in sorted(set(found) | set(groups)):
        if key not in groups:
            report.problems.append(f"units between {key[0]} and {key[1]} ({found[key]}) are no group of the schematic")
        elif found.get(key, 0) != groups[key]:
            report.problems.append(f"group {key[1]} (to {key[0]}) has {found.get(key, 0)} units in the layout, {groups[key]} in the schematic")
    if not active:
        report.problems.append("no active unit")
        return report
    r0, r1 = min(u.row for u in active), max(u.row for u in active)
    c0, c1 = min(u.col for u in active), max(u.col for u in active)
    ring = [(r, c) for r in range(r0 - 1, r1 + 2) for c in range(c0 - 1, c1 + 2)
            if r in (r0 - 1, r1 + 1) or c in (c0 - 1, c1 + 1)]
    holes = [(r, c) for r, c in ring if (r, c) not in at or not at[(r, c)].dummy]
    if holes:
        r, c = holes[0]
        where = f"row {r} col {c}" + (f" ({at[(r, c)].x:.3f}, {at[(r, c)].y:.3f}) um holds an active unit" if (r, c) in at else " is empty")
        report.problems.append(f"dummy ring open at {len(holes)} of {len(ring)} places, first {where}")
    else:
        report.lines.append(f"dummy ring closed: {len(ring)} dummy units around rows {r0}-{r1}, cols {c0}-{c1}")
    cr, cc = (r0 + r1) / 2, (c0 + c1) / 2
    worst = None
    for key in sorted(groups):
        mine = [u for u in active if (u.top, u.bottom) == key]
        if not mine:
            continue
        dr = sum(u.row for u in mine) / len(mine) - cr
        dc = sum(u.col for u in mine) / len(mine) - cc
        report.lines.append(f"centroid of {key[1]}: {dc:+.3f} cols, {dr:+.3f} rows from the array's")
        off = max(abs(dr), abs(dc))
        if worst is None or off > worst[0]:
            worst = (off, key[1], dr, dc)
    if worst and worst[0] > tolerance + 1e-9:
        report.problems.append(f"centroid of {worst[1]} lies {worst[0]:.3f} grid steps from the array's, over {tolerance:g}")
    elif worst:
        report.lines.append(f"centroids coincide: worst {worst[1]} at {worst[0]:.3f} grid steps, within {tolerance:g}")
    return report
