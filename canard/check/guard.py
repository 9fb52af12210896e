import re
from dataclasses import dataclass

import klayout.db as db

from .. import CanardError, spice
from ..layout import kit
from .layout import Report, open_cell

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
# gates of one row lie within this of each other across the row, um
ROW_SLACK_UM = 0.05
# the two devices' finger centroids must coincide within this, um
CENTROID_SLACK_UM = 0.01
TAPS = {"nmos": "ptap", "pmos": "ntap"}


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    w_um: float
    l_um: float
    ng: int


@dataclass(frozen=True)
class Gate:
    x: float            # centre, um
    y: float
    w_um: float         # across the active area
    l_um: float         # along the channel
    net: str
    kind: str


def _value(word, path):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", word)
    if not match:
        raise CanardError(f"schematic {path}: {word} is not a length")
    return float(match[1]) * (1 if match[2] else 1e6)


def read_mos(path, cell):
    """The cell's sg13_lv MOS devices and its matched pairs (`*.pair A B` lines); any other line fails."""
    _, body, _ = spice.subckt(path, cell, "schematic")
    devices, named = [], []
    for line in body.split("\n"):
        line = line.strip()
        if line.lower().startswith("*.pair"):
            words = line.split()
            if len(words) != 3:
                raise CanardError(f"schematic {path}: a pair line names two devices: {line}")
            named.append((words[1], words[2]))
            continue
        if not line or line.startswith("*"):
            continue
        words = line.split()
        match = re.fullmatch(r"sg13_lv_(nmos|pmos)", words[5]) if words[0][0] in "xX" and len(words) >= 6 else None
        if not match:
            raise CanardError(f"schematic {path}: unparsed line in {cell}: {line}")
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l, ng = _value(size["w"], path), _value(size["l"], path), int(size.get("ng", "1"))
        except KeyError as missing:
            raise CanardError(f"schematic {path}: {words[0]} has no {missing.args[0]}=") from None
        except ValueError:
            raise CanardError(f"schematic {path}: {words[0]} has ng={size.get('ng')}, not an integer") from None
        devices.append(Mos(words[0], *words[1:5], match[1], w, l, ng))
    if not devices:
        raise CanardError(f"schematic {path}: {cell} holds no MOS device")
    by_name = {device.name: device for device in devices}
    pairs = []
    for a, b in named:
        for name in (a, b):
            if name not in by_name:
                raise CanardError(f"schematic {path}: pair {a} {b} names {name}, which is not a device of {cell}")
        pairs.append((by_name[a], by_name[b]))
    return devices, pairs


def holds_mos(path, cell):
    """True when the cell's schematic lists sg13_lv MOS devices."""
    _, body, _ = spice.subckt(path, cell, "schematic")
    return re.search(r"(?im)^x\S*(\s+\S+){4}\s+sg13_lv_(nmos|pmos)\b", body) is not None


def read_layout(path, cell):
    """Gates with their nets, and the merged tap regions with each polygon's net, from the GDS alone."""
    layout, top, l2n = open_cell(path, cell)

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*kit.layer(f"{name}.drawing")), name)

    activ, poly, psd, nwell, cont = (polygons(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))
    diffusion = activ - poly
    taps = {"ptap": (diffusion & psd) - nwell, "ntap": (diffusion & nwell) - psd}
    source_drain = {"nmos": diffusion - psd - nwell, "pmos": diffusion & psd & nwell}
    for name, region in (*taps.items(), *(("sd_" + k, r) for k, r in source_drain.items())):
        l2n.register(region, name)
    metals = [polygons(name) for name in METALS]
    vias = [polygons(name) for name in VIAS]
    for layer in (poly, cont, *taps.values(), *source_drain.values(), *metals, *vias):
        l2n.connect(layer)
    for layer in (poly, *taps.values(), *source_drain.values(), metals[0]):
        l2n.connect(cont, layer)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for name, metal in zip(METALS, metals):
        text = l2n.make_text_layer(layout.layer(*kit.layer(f"{name}.text")), f"{name}_text")
        l2n.connect(metal, text)
    l2n.extract_netlist()

    dbu = layout.dbu

    def net_at(layer, box):
        net = l2n.probe_net(layer, db.DPoint(box.center().x * dbu, box.center().y * dbu))
        return (net.expanded_name() if net.name else "") if net else ""

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.drawing"))))

    gates = []
    channel, well = flat("GatPoly") & flat("Activ"), flat("NWell")
    for kind, region in (("nmos", channel - well), ("pmos", channel & well)):
        for polygon in region.merged().each():
            box = polygon.bbox()
            gates.append(Gate(box.center().x * dbu, box.center().y * dbu, box.height() * dbu, box.width() * dbu,
                              net_at(poly, box), kind))
    diffusion_flat, psd_flat = flat("Activ") - flat("GatPoly"), flat("pSD")
    flat_taps = {"ptap": (diffusion_flat & psd_flat) - well, "ntap": (diffusion_flat & well) - psd_flat}
    rings = {}
    for name, region in taps.items():
        found = []
        for polygon in flat_taps[name].merged().each():
            inner = polygon.decompose_trapezoids()[0].bbox().center()
            net = l2n.probe_net(region, db.DPoint(inner.x * dbu, inner.y * dbu))
            found.append((polygon, net.expanded_name() if net and net.name else ""))
        rings[name] = found
    return gates, rings, dbu


def _inside_hole(polygon, box):
    """True when the box lies wholly in one of the polygon's holes."""
    for h in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(h)))
        if (db.Region(box) - db.Region(hole)).is_empty():
            return True
    return False


def check(gds, schematic, cell):
    """Every matched pair of the schematic: common-centroid fingers in one row with a dummy finger of the same
    size at both ends, gated by the pair's body net, inside a closed ring of the right tap tied to
    that net. Read from the GDS and the schematic only."""
    report = Report(cell)
    _, pairs = read_mos(schematic, cell)
    if not pairs:
        report.problems.append("the schematic names no matched pair (a `*.pair A B` line)")
        return report
    gates, rings, dbu = read_layout(gds, cell)
    for a, b in pairs:
        where = f"pair {a.name}/{b.name} ({a.gate}, {b.gate})"
        if (a.kind, a.w_um, a.l_um, a.ng, a.body) != (b.kind, b.w_um, b.l_um, b.ng, b.body):
            report.problems.append(f"{where}: the schematic's two devices differ in kind, size or body")
            continue
        fingers = [g for g in gates if g.net in (a.gate, b.gate) and g.kind == a.kind]
        counts = {net: sum(1 for g in fingers if g.net == net) for net in (a.gate, b.gate)}
        if counts[a.gate] != a.ng or counts[b.gate] != b.ng:
            report.problems.append(f"{where}: {counts[a.gate]} and {counts[b.gate]} gate fingers in the layout, "
                                   f"{a.ng} each in the schematic")
            continue
        centres = {net: sum(g.x for g in fingers if g.net == net) / counts[net] for net in counts}
        if abs(centres[a.gate] - centres[b.gate]) > CENTROID_SLACK_UM:
            report.problems.append(f"{where}: centroids {abs(centres[a.gate] - centres[b.gate]):.3f} um apart "
                                   f"(at most {CENTROID_SLACK_UM} um)")
        ys = sorted({round(g.y, 3) for g in fingers})
        if ys[-1] - ys[0] > ROW_SLACK_UM:
            report.problems.append(f"{where}: fingers in more than one row (y {ys[0]:.3f} to {ys[-1]:.3f} um)")
            continue
        row = sorted((g for g in gates if abs(g.y - fingers[0].y) <= ROW_SLACK_UM and g.kind == a.kind), key=lambda g: g.x)
        first = row.index(min(fingers, key=lambda g: g.x))
        last = row.index(max(fingers, key=lambda g: g.x))
        ends = {"left": row[first - 1] if first > 0 else None, "right": row[last + 1] if last + 1 < len(row) else None}
        for side, dummy in ends.items():
            if dummy is None:
                report.problems.append(f"{where}: no dummy finger at the {side} end of its row")
            elif dummy.net != a.body or abs(dummy.w_um - fingers[0].w_um) > 1e-3 or abs(dummy.l_um - fingers[0].l_um) > 1e-3:
                report.problems.append(f"{where}: the finger at the {side} end is not a dummy of the pair's size "
                                       f"gated by {a.body} (gate {dummy.net or 'unnamed'}, {dummy.w_um:g}/{dummy.l_um:g} um)")
        span = db.Box(*(round(v / dbu) for v in (row[max(first - 1, 0)].x - row[max(first - 1, 0)].l_um / 2,
                                                  min(g.y - g.w_um / 2 for g in fingers),
                                                  row[min(last + 1, len(row) - 1)].x + row[min(last + 1, len(row) - 1)].l_um / 2,
                                                  max(g.y + g.w_um / 2 for g in fingers))))
        wanted, other = TAPS[a.kind], TAPS["pmos" if a.kind == "nmos" else "nmos"]
        around = [(polygon, net) for polygon, net in rings[wanted] if _inside_hole(polygon, span)]
        if not around:
            if any(_inside_hole(polygon, span) for polygon, _ in rings[other]):
                report.problems.append(f"{where}: guard ring of the wrong type ({other} around {a.kind})")
            else:
                report.problems.append(f"{where}: guard ring open or missing (no closed {wanted} ring around the row)")
            continue
        if not any(net == a.body for _, net in around):
            nets = ", ".join(sorted({net or "unnamed" for _, net in around}))
            report.problems.append(f"{where}: guard ring untied ({wanted} ring on {nets}, not on {a.body})")
            continue
        report.lines.append(f"{where}: {len(fingers)} fingers in one row, dummies at both ends, closed {wanted} ring on {a.body}")
    return report
