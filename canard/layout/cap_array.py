"""Layout generator of the stage's capacitor array (cell cap_array), on klayout.db with the kit's cmim PCell.

Cs1, Cs2 and Cf of both sides are placed around one centroid by the common-centroid placer,
inside a closed ring of dummy units. Wiring:
- top plates (TopMetal1) reach the summing nodes through TopVia2 to TopMetal2 lines: each
  column carries three lines, sum_p, vss and sum_n, over the whole array height, so every
  unit sees the same lines at the same offsets (equal wiring for all groups). The lines end
  on TopMetal1 buses above (sum_p, then vss) and below (sum_n) the array.
- bottom plates (Metal5) drop through Via4 to one Metal4 stub at the unit's centre and
  Via3 to a Metal3 track under the row. Every row carries one track for each bottom net
  and vss, of one length, under the plates, which shield them from the top plates; the
  tracks end on Metal2 trunks left of the array.
- dummy units tie both plates to vss.
Every port is labelled on metal in the top cell.
"""

from .. import CanardError
from . import kit, pcells
from .placer import DUMMY, place
from .router import Router, Tracks, snap

CELL = "cap_array"
SIDES = {"p": "sum_p", "n": "sum_n"}
TRACK_NETS = ["cs1_p", "cs2_p", "cf_p", "cs1_n", "cs2_n", "cf_n", "vss"]
PORTS = ["sum_p", "sum_n", "cs1_p", "cs2_p", "cf_p", "cs1_n", "cs2_n", "cf_n", "vss"]


def top_net(group):
    return "vss" if group == DUMMY else SIDES[group.rsplit("_", 1)[1]]


def bottom_net(group):
    return "vss" if group == DUMMY else group


def draw(array, ring=True):
    """The layout and its top cell for design parameters `array` (canard.params.Array)."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    route = Router(layout, top)
    w = array.unit_um
    plate = kit.rule("Mim_c")                         # Metal5 enclosure of MIM
    gap = max(kit.rule("Mn_f"), kit.rule("Mim_b"))    # wide Metal5 plates, MIM to MIM
    pitch = snap(w + 2 * plate + gap)
    unit = pcells.pcell(layout, "cmim", w=w, l=w)
    tm1 = pcells.bbox_um(unit, layout.layer(*kit.layer("TopMetal1.drawing")))
    if pitch - (tm1[2] - tm1[0]) < kit.rule("TM1_b") - 1e-9:
        raise CanardError(f"cap_array: top plates {pitch - (tm1[2] - tm1[0]):.3f} um apart, under TM1.b")

    placement = place(array.groups(), ring=ring)
    rows, cols = placement.rows, placement.cols

    # TopMetal2 lines: sum_p, vss, sum_n at -l, 0, +l from each column's centre.
    line_w, line_pitch = kit.rule("TM2_a"), kit.rule("TM2_a") + kit.rule("TM2_b")
    offsets = {"sum_p": -line_pitch, "vss": 0.0, "sum_n": line_pitch}
    tv2, tv2_enc = kit.rule("TV2_a"), kit.rule("TV2_c")
    if w / 2 + tm1[2] - w < line_pitch + tv2 / 2 + tv2_enc:
        raise CanardError(f"cap_array: a {w} um unit is too narrow for three TopMetal2 lines over it")
    tv2_rows = max(1, min(3, int((w - 2 * tv2_enc + kit.rule("TV2_b")) // (tv2 + kit.rule("TV2_b")))))

    # Metal3 tracks under each row, one a net; Metal2 trunks left of the array, one a net.
    track = Tracks("Metal3", 1.0, 0.8, len(TRACK_NETS), 0.3)
    if track.at(track.count - 1) + track.width / 2 > w:
        raise CanardError(f"cap_array: {track.count} tracks don't fit under a {w} um unit")
    left, right = -plate, (cols - 1) * pitch + w + plate
    trunk_x = {net: snap(left - 1.5 - k * 0.8) for k, net in enumerate(TRACK_NETS)}

    bus_h, bus_gap = 3.0, 2.0
    y_top_edge = (rows - 1) * pitch + w + plate
    bus = {"sum_p": y_top_edge + bus_gap, "vss": y_top_edge + 2 * bus_gap + bus_h, "sum_n": -plate - bus_gap - bus_h}

    for (r, c), group in sorted(placement.grid.items()):
        x, y = c * pitch, r * pitch
        top.insert(pcells.db.CellInstArray(unit.cell_index(), pcells.db.Trans(round(x / layout.dbu), round(y / layout.dbu))))
        xc = snap(x + w / 2)
        # top plate to its TopMetal2 line
        route.via("TopMetal1", xc + offsets[top_net(group)], y + w / 2, cols=1, rows=tv2_rows, pads=False)
        # bottom plate: Via4 bar in the plate's lower margin, Metal4 stub up to the net's track
        yv = snap(y - plate / 2)
        route.via("Metal4", xc, yv, cols=4, rows=1)
        yt = y + track.at(TRACK_NETS.index(bottom_net(group)))
        route.wire("Metal4", xc, yv, xc, yt, 0.3)
        route.via("Metal3", xc, yt)

    for r in range(rows):
        for k, net in enumerate(TRACK_NETS):
            yt = r * pitch + track.at(k)
            route.wire("Metal3", trunk_x[net], yt, right - 0.15, yt, track.width)
            route.via("Metal2", trunk_x[net], yt)
    for k, net in enumerate(TRACK_NETS):
        y0, y1 = track.at(k), (rows - 1) * pitch + track.at(k)
        if net == "vss":
            y1 = bus["vss"] + bus_h / 2
        route.wire("Metal2", trunk_x[net], y0, trunk_x[net], y1, 0.3)
        if net != "vss":
            route.label("Metal2", trunk_x[net], y1, net)

    for c in range(cols):
        xc = c * pitch + w / 2
        for net, dx in offsets.items():
            y0 = bus["sum_n"] if net == "sum_n" else -plate
            y1 = y_top_edge if net == "sum_n" else bus[net] + bus_h
            route.rect("TopMetal2", xc + dx - line_w / 2, y0, xc + dx + line_w / 2, y1)
            route.via("TopMetal1", xc + dx, bus[net] + bus_h / 2, pads=False)
    for net, y in bus.items():
        x0 = trunk_x["vss"] - 1.0 if net == "vss" else left
        route.rect("TopMetal1", x0, y, right, y + bus_h)
        route.label("TopMetal1", (left + right) / 2, y + bus_h / 2, net)
    route.stack("Metal2", "TopMetal1", trunk_x["vss"], bus["vss"] + bus_h / 2)
    return layout, top, placement


def main(sizing=None, out=None, ring=True):
    from pathlib import Path
    from .. import params
    layout, top, placement = draw(params.array(sizing), ring=ring)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"cap_array: {placement.rows} x {placement.cols} units with the ring, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um -> {out}")
    print(placement.picture())
