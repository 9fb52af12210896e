from .. import CanardError
from . import kit, pcells
from .placer import DUMMY, place
from .router import Router, Tracks, snap

CELL = "cap_array"
SIDES = {"p": "sum_p", "n": "sum_n"}
# Metal3 tracks under each row, bottom to top: each side's group mirrored about a middle vss
TRACK_NETS = ["vss", "cf_p", "cs2_p", "cs1_p", "vss", "cs1_n", "cs2_n", "cf_n", "vss"]
# Metal2 trunks, from the array outward: the p side's on the left, the n side's on the right
TRUNKS = {"p": ["cs1_p", "cs2_p", "cf_p", "vss"], "n": ["cs1_n", "cs2_n", "cf_n", "vss"]}
PORTS = ["sum_p", "sum_n", "cs1_p", "cs2_p", "cf_p", "cs1_n", "cs2_n", "cf_n", "vss"]


def top_net(group):
    return "vss" if group == DUMMY else SIDES[group.rsplit("_", 1)[1]]


def bottom_net(group):
    return "vss" if group == DUMMY else group


def side_of(net):
    return net.rsplit("_", 1)[1] if net != "vss" else None


def line_offsets(col, line_pitch):
    """TopMetal2 lines over a column: sum_p, vss, sum_n, mirrored in odd columns so that
    neighbouring columns face each other with lines of one net."""
    sign = 1 if col % 2 == 0 else -1
    return {"sum_p": -sign * line_pitch, "vss": 0.0, "sum_n": sign * line_pitch}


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

    line_w, line_pitch = kit.rule("TM2_a"), kit.rule("TM2_a") + kit.rule("TM2_b")
    tv2, tv2_enc = kit.rule("TV2_a"), kit.rule("TV2_c")
    if w / 2 + tm1[2] - w < line_pitch + tv2 / 2 + tv2_enc:
        raise CanardError(f"cap_array: a {w} um unit is too narrow for three TopMetal2 lines over it")
    tv2_rows = max(1, min(3, int((w - 2 * tv2_enc + kit.rule("TV2_b")) // (tv2 + kit.rule("TV2_b")))))

    # tracks centred on the row
    track_pitch, track_w = 0.8, 0.3
    track = Tracks("Metal3", snap(w / 2 - (len(TRACK_NETS) - 1) * track_pitch / 2), track_pitch, len(TRACK_NETS), track_w)
    if track.at(0) - track_w / 2 < 0.5 or track.at(track.count - 1) + track_w / 2 > w - 0.5:
        raise CanardError(f"cap_array: {track.count} tracks don't fit under a {w} um unit")
    track_y = {}
    for k, net in enumerate(TRACK_NETS):
        track_y.setdefault(net, []).append(track.at(k))
    left, right = -plate, (cols - 1) * pitch + w + plate
    trunk_x = {}
    for side, nets in TRUNKS.items():
        for k, net in enumerate(nets):
            trunk_x[side, net] = snap(left - 1.5 - k * 0.8) if side == "p" else snap(right + 1.5 + k * 0.8)

    bus_h, bus_gap = 3.0, 2.0
    y_top_edge = (rows - 1) * pitch + w + plate
    bus = {"sum_p": y_top_edge + bus_gap, "sum_n": -plate - bus_gap - bus_h}
    vss_bus = {"top": y_top_edge + 2 * bus_gap + bus_h, "bottom": -plate - 2 * bus_gap - 2 * bus_h}

    for (r, c), group in sorted(placement.grid.items()):
        x, y = c * pitch, r * pitch
        top.insert(pcells.db.CellInstArray(unit.cell_index(), pcells.db.Trans(round(x / layout.dbu), round(y / layout.dbu))))
        xc = snap(x + w / 2)
        # top plate to its TopMetal2 line
        route.via("TopMetal1", xc + line_offsets(c, line_pitch)[top_net(group)], y + w / 2, cols=1, rows=tv2_rows, pads=False)
        # bottom plate: Via4 bar in the plate's margin nearer its track, Metal4 stub to the track
        net = bottom_net(group)
        yt = y + track_y[net][0]
        yv = snap(y + w + plate / 2) if side_of(net) == "n" else snap(y - plate / 2)
        route.via("Metal4", xc, yv, cols=4, rows=1)
        route.wire("Metal4", xc, yv, xc, yt, 0.3)
        route.via("Metal3", xc, yt)

    # Metal3 tracks from their side's trunk across the array; vss from trunk to trunk
    for r in range(rows):
        for net, ys in track_y.items():
            side = side_of(net)
            for yt in ys:
                yt = r * pitch + yt
                if side == "p":
                    route.wire("Metal3", trunk_x["p", net], yt, right - 0.15, yt, track.width)
                    route.via("Metal2", trunk_x["p", net], yt)
                elif side == "n":
                    route.wire("Metal3", left + 0.15, yt, trunk_x["n", net], yt, track.width)
                    route.via("Metal2", trunk_x["n", net], yt)
                else:
                    route.wire("Metal3", trunk_x["p", "vss"], yt, trunk_x["n", "vss"], yt, track.width)
                    route.via("Metal2", trunk_x["p", "vss"], yt)
                    route.via("Metal2", trunk_x["n", "vss"], yt)
    for (side, net), x in trunk_x.items():
        if net == "vss":
            vss_low, vss_high = vss_bus["bottom"] + bus_h / 2, vss_bus["top"] + bus_h / 2
            route.wire("Metal2", x, vss_low, x, vss_high, 0.3)
            route.stack("Metal2", "TopMetal1", x, vss_low)
            route.stack("Metal2", "TopMetal1", x, vss_high)
            continue
        ys = [r * pitch + track_y[net][0] for r in range(rows)]
        route.wire("Metal2", x, ys[0], x, ys[-1], 0.3)
        route.label("Metal2", x, ys[-1], net)

    # TopMetal2 lines; each summing line reaches its own bus only, vss lines reach both
    for c in range(cols):
        xc = c * pitch + w / 2
        for net, dx in line_offsets(c, line_pitch).items():
            if net == "sum_p":
                y0, y1 = -plate, bus["sum_p"] + bus_h
            elif net == "sum_n":
                y0, y1 = bus["sum_n"], y_top_edge
            else:
                y0, y1 = vss_bus["bottom"], vss_bus["top"] + bus_h
            route.rect("TopMetal2", xc + dx - line_w / 2, y0, xc + dx + line_w / 2, y1)
            if net == "vss":
                route.via("TopMetal1", xc + dx, vss_bus["bottom"] + bus_h / 2, pads=False)
                route.via("TopMetal1", xc + dx, vss_bus["top"] + bus_h / 2, pads=False)
            else:
                route.via("TopMetal1", xc + dx, bus[net] + bus_h / 2, pads=False)

    # TopMetal1 buses: the summing buses over the array's width, the vss buses out to the trunks
    for net, y in bus.items():
        route.rect("TopMetal1", left, y, right, y + bus_h)
        route.label("TopMetal1", (left + right) / 2, y + bus_h / 2, net)
    for y in vss_bus.values():
        route.rect("TopMetal1", trunk_x["p", "vss"] - 1.0, y, trunk_x["n", "vss"] + 1.0, y + bus_h)
    route.label("TopMetal1", (left + right) / 2, vss_bus["top"] + bus_h / 2, "vss")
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
