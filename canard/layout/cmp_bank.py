import math
from dataclasses import dataclass

import klayout.db as db

from .. import CanardError, params
from . import kit, pcells, router
from .router import Router, snap

CELL = "cmp_bank"
SLICE = "comparator"

# drain, gate and source of each device of one comparator, as the layout wires them
TERMINALS = {
    "tail": ("tail", "clk", "vss"),
    "ip": ("dp", "inp", "tail"), "in": ("dn", "inn", "tail"),
    "rn": ("dp", "refn", "tail"), "rp": ("dn", "refp", "tail"),
    "lnp": ("xp", "xn", "dp"), "lnn": ("xn", "xp", "dn"),
    "lpp": ("xp", "xn", "vdd"), "lpn": ("xn", "xp", "vdd"),
    "sxp": ("xp", "clk", "vdd"), "sxn": ("xn", "clk", "vdd"),
    "sdp": ("dp", "clk", "vdd"), "sdn": ("dn", "clk", "vdd"),
    "bpp": ("yp", "xp", "vdd"), "bnp": ("yp", "xp", "vss"),
    "bpn": ("yn", "xn", "vdd"), "bnn": ("yn", "xn", "vss"),
    "gpa": ("mo", "yn", "vdd"), "gpb": ("out", "outb", "mo"),
    "gna": ("out", "yn", "vss"), "gnb": ("out", "outb", "vss"),
    "hpa": ("mob", "yp", "vdd"), "hpb": ("outb", "out", "mob"),
    "hna": ("outb", "yp", "vss"), "hnb": ("outb", "out", "vss"),
}

# rows other than the pairs, left to right: (role, net on the left of its first finger); the NMOS and PMOS rows
# give their left half, on the xp side, and the right half is its mirror image on the xn side
TAIL_ROW = [("tail", "vss")]
NMOS_HALF = [("hnb", "vss"), ("hna", "outb"), ("bnp", "vss"), ("lnp", "dp")]
PMOS_HALF = [("hpb", "outb"), ("hpa", "mob"), ("lpp", "vdd"), ("sxp", "xp"), ("sdp", "vdd"), ("bpp", "yp")]
# each device of the xp side and its counterpart on the xn side
COUNTERPART = {"lnp": "lnn", "lpp": "lpn", "sxp": "sxn", "sdp": "sdn", "bpp": "bpn", "bnp": "bnn",
               "hpa": "gpa", "hpb": "gpb", "hna": "gna", "hnb": "gnb"}
# nets whose gate straps lie nearer their row, where a net and its mirror image need two levels: opposite in the
# NMOS and PMOS rows, so that xp and xn each have one near and one far strap
NEAR = {"nmos": ("xp",), "pmos": ("xn",)}
# common-centroid rows: A, the device on dp, then B
PAIRS = {"reference": ("rn", "rp"), "input": ("ip", "in")}

# Metal3 tracks of one comparator, left to right, mirror images about clk; a slot may serve one net below the
# ring's top and one above it
TRACKS = [("refn", "outb"), ("inp", "yp"), ("dp",), ("tail", "xp"), ("clk",), ("tail", "xn"), ("dn",),
          ("inn", "yn"), ("refp", "out")]
# nets that are drawn as mirror images of each other
MIRROR = {"dp": "dn", "xp": "xn", "yp": "yn", "out": "outb", "mo": "mob", "inp": "inn", "refn": "refp"}
MIRROR |= {b: a for a, b in MIRROR.items()}
INPUTS = ("inp", "inn", "refp", "refn")
OUTPUTS = ("out", "outb")

PITCH = 0.6         # levels and tracks: a 0.385 um Metal2 pad (Mn.d) beside the next one with room for Mn.b
EDGE = 0.35         # a row's edge to its first level: Metal1 0.18 um clear of the contact strips
CLEAR = 0.4         # last level to a tap bar
SPACE = 0.3         # between two pieces on one level
GAP = 0.25          # Activ between fingers that share no net
MARGIN = 0.3        # ring to the comparator's side
ROW_MARGIN = 0.4    # a row outside the ring to the comparator's side, or to the ring's columns
DUMMY_CLEAR = 0.4   # a dummy's Activ to the ring's
NWELL_GAP = 0.8     # between the NMOS and PMOS gate levels, where the NWell edge lies
PORT_END = 0.6      # tap bars to the bank's edge, where the ports' tracks end
LINE = 0.2          # Metal2 buses and Metal3 tracks
CLOCK_LINE = 0.3    # Metal4 clock across the bank
PAD = 0.1925        # half the Metal2 and Metal3 via pads that the router draws, rounded up
STRAP = 0.13        # half the Metal1 over a gate contact
MIN_STRAP = 0.4     # shortest gate strap, for the Metal1 area


@dataclass(frozen=True)
class Finger:
    role: str
    kind: str
    w: float
    l: float
    left: str
    gate: str
    right: str
    dummy: bool = False


@dataclass(frozen=True)
class Shape:
    """A single-finger PCell: Activ width, (y0, y1) of Activ and Metal1, the two contact strips, the gate and the pSD
    box (none for an NMOS)."""
    cell: object
    width: float
    body: tuple
    strips: tuple
    gate: tuple
    implant: tuple = None


@dataclass
class Strip:
    net: str
    x0: float
    x1: float
    near: float     # end on the diffusion side
    far: float      # end on the gate side
    dummy: bool

    @property
    def x(self):
        return snap((self.x0 + self.x1) / 2)


@dataclass
class Gate:
    net: str
    x0: float
    x1: float
    end: float      # GatPoly end on the gate side
    dummy: bool

    @property
    def x(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def length(self):
        return self.x1 - self.x0


@dataclass
class Item:
    """A bus, a gate strap or a dummy's tie on one level of a channel."""
    net: str
    lo: float
    hi: float
    level: int = 0
    places: tuple = ()  # via centres along a bus
    bar: bool = False   # drawn as one bar as tall as a via pad


def metal2_pad():
    """Side of the square Metal2 pad that Router.via draws around one Via1 or Via2: the enclosure, or the kit's
    least Metal2 area."""
    side = max(kit.rule("Vn_a") + 2 * kit.rule("Vn_c1"), router.min_width("Metal2"))
    if side * side < router.min_area("Metal2"):
        side = math.sqrt(router.min_area("Metal2")) + router.GRID
    return side


class Shapes:
    def __init__(self, layout):
        self.layout, self.known = layout, {}

    def __call__(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.known:
            self.known[key] = self.measure(kind, w, l)
        return self.known[key]

    def measure(self, kind, w, l):
        layout = self.layout
        cell = pcells.pcell(layout, kind, w=w, l=l, ng="1")
        d = layout.dbu

        def region(name):
            return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.drawing")))).merged()

        activ, metal, poly = region("Activ").bbox(), region("Metal1"), region("GatPoly")
        strips = sorted((p.bbox() for p in metal.each()), key=lambda box: box.left)
        if activ.left != 0 or len(strips) != 2 or poly.count() != 1:
            raise CanardError(f"{kind} PCell w={w}u l={l}u: not one finger with two contact strips")
        gate, implant = poly.bbox(), region("pSD").bbox()
        body = (min(activ.bottom, *(s.bottom for s in strips)) * d, max(activ.top, *(s.top for s in strips)) * d)
        return Shape(cell, activ.width() * d, body,
                     tuple((s.left * d, s.right * d, s.bottom * d, s.top * d) for s in strips),
                     (gate.left * d, gate.right * d, gate.bottom * d, gate.top * d),
                     None if implant.empty() else (implant.left * d, implant.right * d, implant.bottom * d,
                                                   implant.top * d))


def device_fingers(role, device, left):
    """The fingers of one device, alternating so that neighbours share a diffusion, the first with `left` on its left."""
    drain, gate, source = TERMINALS[role]
    if left not in (drain, source):
        raise CanardError(f"cmp_bank: {role} has no terminal on {left}")
    other = source if left == drain else drain
    w = snap(device.w_um / device.ng)
    return [Finger(role, device.kind, w, device.l_um, *((left, gate, other) if j % 2 == 0 else (other, gate, left)))
            for j in range(device.ng)]


def mirrored_row(devices, half):
    """The fingers of `half` and, on their right, its mirror image built of the counterparts."""
    left = [f for role, net in half for f in device_fingers(role, devices[role], net)]
    right = []
    for role, _ in reversed(half):
        last = [f for f in left if f.role == role][-1]
        right += device_fingers(COUNTERPART[role], devices[COUNTERPART[role]], MIRROR.get(last.right, last.right))
    return left + right


def pair_fingers(devices, a, b):
    """D A B B A D for two fingers a device, A B B A A B B A ... for more, D a dummy on vss; every drain of A faces
    one of B, so that dp and dn have like neighbours."""
    first, second = devices[a], devices[b]
    if first.ng != second.ng or first.ng % 2 or first.kind != second.kind:
        raise CanardError(f"cmp_bank: {a} and {b} need one kind and one even finger count for their common-centroid row")
    fa, fb = device_fingers(a, first, "tail"), device_fingers(b, second, "dn")
    order = []
    for j in range(first.ng // 2):
        order += [fa[2 * j], fb[2 * j], fb[2 * j + 1], fa[2 * j + 1]]
    dummy = Finger("dummy", first.kind, fa[0].w, fa[0].l, "vss", "vss", "vss", dummy=True)
    return [dummy, *order, dummy]


class Row:
    """Single-finger PCells side by side; neighbours of one kind and width share a contact strip where their nets meet,
    unless the net is in `apart`. With `spread`, a net that faces its mirror image across a gap stands far enough
    from it for both buses to pass on one level. The diffusion side (down or up) faces the buses, the other side the
    gate straps."""

    def __init__(self, shapes, fingers, down, apart=(), spread=False):
        self.down = down
        self.placed = []
        for finger in fingers:
            shape = shapes(finger.kind, finger.w, finger.l)
            x = 0.0
            if self.placed:
                last, lx, ls = self.placed[-1]
                if (last.right == finger.left and last.kind == finger.kind and last.w == finger.w
                        and finger.left not in apart and not last.dummy and not finger.dummy):
                    x = lx + sum(ls.strips[1][:2]) / 2 - sum(shape.strips[0][:2]) / 2
                else:
                    x = lx + ls.width + GAP
                    if spread and MIRROR.get(last.right) == finger.left:
                        centres = sum(ls.strips[1][:2]) / 2 - sum(shape.strips[0][:2]) / 2
                        x = max(x, lx + centres + 2 * PAD + SPACE)
            self.placed.append((finger, snap(x), shape))
        last, lx, ls = self.placed[-1]
        self.width = snap(lx + ls.width)
        self.height = max(shape.body[1] - shape.body[0] for _, _, shape in self.placed)

    def origin(self, shape, ox, x, yd):
        return ox + x, yd - (shape.body[0] if self.down else shape.body[1])

    def gate_edge(self, yd):
        return yd + self.height if self.down else yd - self.height

    def strips(self, ox=0.0, yd=0.0):
        found = {}
        for finger, x, shape in self.placed:
            x0, y0 = self.origin(shape, ox, x, yd)
            for (sx0, sx1, sy0, sy1), net in zip(shape.strips, (finger.left, finger.right)):
                near, far = (y0 + sy0, y0 + sy1) if self.down else (y0 + sy1, y0 + sy0)
                key = snap(x0 + sx0)
                if key in found and found[key].net != net:
                    raise CanardError(f"cmp_bank: two nets on one contact strip ({found[key].net}, {net})")
                found.setdefault(key, Strip(net, snap(x0 + sx0), snap(x0 + sx1), near, far, finger.dummy))
        return [found[key] for key in sorted(found)]

    def gates(self, ox=0.0, yd=0.0):
        found = []
        for finger, x, shape in self.placed:
            x0, y0 = self.origin(shape, ox, x, yd)
            gx0, gx1, gy0, gy1 = shape.gate
            found.append(Gate(finger.gate, snap(x0 + gx0), snap(x0 + gx1), y0 + (gy1 if self.down else gy0), finger.dummy))
        return found

    def instances(self, cell, ox, yd):
        d = cell.layout().dbu
        for _, x, shape in self.placed:
            x0, y0 = self.origin(shape, ox, x, yd)
            cell.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(round(x0 / d), round(y0 / d))))

    def implant_bridges(self, ox, yd):
        """pSD over the gaps between neighbouring PMOS fingers whose own pSD does not meet: a wide gap would leave a
        notch under the kit's pSD space."""
        boxes = []
        for (_, xa, a), (_, xb, b) in zip(self.placed, self.placed[1:]):
            if a.implant and b.implant:
                (ax, ay), (bx, by) = self.origin(a, ox, xa, yd), self.origin(b, ox, xb, yd)
                left, right = ax + a.implant[1], bx + b.implant[0]
                if right > left:
                    boxes.append((left, max(ay + a.implant[2], by + b.implant[2]),
                                  right, min(ay + a.implant[3], by + b.implant[3])))
        return boxes


def pack(items, fixed=()):
    """First fit of items on levels, level 0 nearest the row, the longest first; fixed items hold level 0. A net and
    its mirror image take one level together where they fit side by side, or else two neighbouring levels, the one
    further left nearer the row. Returns the level count."""
    def fits(item, taken):
        return all(item.lo >= t.hi + SPACE or item.hi + SPACE <= t.lo for t in taken)

    levels = [list(fixed)]
    by_net = {item.net: item for item in items}
    done = set()
    for item in sorted(items, key=lambda i: (i.lo - i.hi, i.lo, i.net)):
        if item.net in done:
            continue
        partner = by_net.get(MIRROR.get(item.net))
        if partner is None or partner.net in done:
            groups = [[item]]
        elif fits(partner, [item]):
            groups = [[item, partner]]
        else:
            groups = [[one] for one in sorted((item, partner), key=lambda i: (i.lo, i.hi))]
        index = 0
        while True:
            while len(levels) < index + len(groups):
                levels.append([])
            if all(fits(member, levels[index + step]) for step, group in enumerate(groups) for member in group):
                break
            index += 1
        for step, group in enumerate(groups):
            for member in group:
                member.level = index + step
                levels[index + step].append(member)
                done.add(member.net)
    return len([taken for taken in levels if taken]) or 1


def nest(items, near=()):
    """Levels for a row whose right half mirrors its left. Where a net and its mirror image cross each other and so
    can't share a level, they are nested: the pairs take levels i and n - 1 - i, the net named in `near` (or else the
    one further left) the nearer, and a pair that could share a level takes two such levels where there is room or
    else the middle one. A net that is its own mirror image (clk) lies on level 0, outside the nest. Otherwise as
    pack. Returns the level count."""
    def fits(item, taken):
        return all(item.lo >= t.hi + SPACE or item.hi + SPACE <= t.lo for t in taken)

    by_net = {item.net: item for item in items}
    alone, crossing, beside, seen = [], [], [], set()
    for item in sorted(items, key=lambda i: (i.lo - i.hi, i.lo, i.net)):
        if item.net in seen:
            continue
        partner = by_net.get(MIRROR.get(item.net))
        if partner is None:
            alone.append(item)
            seen.add(item.net)
            continue
        pair = tuple(sorted((item, partner), key=lambda i: (i.net not in near, i.lo, i.hi)))
        (beside if fits(partner, [item]) else crossing).append(pair)
        seen |= {item.net, partner.net}
    if not crossing:
        return pack(items)

    base, middle, low, high = [], [], [], []
    for item in alone:
        if not fits(item, base):
            raise CanardError(f"cmp_bank: {item.net} and {base[-1].net} both need level 0")
        base.append(item)
    for pair in crossing + beside:
        for k in range(len(low)):
            orders = (pair,) if pair in crossing else (pair, pair[::-1])
            placed = next(((a, b) for a, b in orders if fits(a, low[k]) and fits(b, high[k])), None)
            if placed:
                low[k].append(placed[0])
                high[k].append(placed[1])
                break
        else:
            if pair in beside and fits(pair[0], middle) and fits(pair[1], middle + [pair[0]]):
                middle += list(pair)
            else:
                low.append([pair[0]])
                high.append([pair[1]])
    levels = ([base] if base else []) + low + ([middle] if middle else []) + high[::-1]
    for index, taken in enumerate(levels):
        for item in taken:
            item.level = index
    return len(levels)


def span(count):
    """Height of `count` levels between a row's edge and a tap bar."""
    return EDGE + PITCH * (max(count, 1) - 1) + CLEAR


class Comparator:
    """One comparator's rows, tracks and levels, for its own device sizes."""

    def __init__(self, shapes, devices):
        tail = [f for role, left in TAIL_ROW for f in device_fingers(role, devices[role], left)]
        self.rows = {"tail": Row(shapes, tail, down=True),
                     "nmos": Row(shapes, mirrored_row(devices, NMOS_HALF), down=True, spread=True),
                     "pmos": Row(shapes, mirrored_row(devices, PMOS_HALF), down=False, spread=True)}
        # the pair rows share no diffusion, so that every finger of A and B has the same junctions and the same
        # diffusion edges, and dp and dn the same junction capacitance
        for name, (a, b) in PAIRS.items():
            self.rows[name] = Row(shapes, pair_fingers(devices, a, b), down=(name == "input"),
                                  apart=("dp", "dn", "tail"))
        self.slots = {}
        for index, nets in enumerate(TRACKS):
            for net in nets:
                self.slots.setdefault(net, []).append(index)

    def min_width(self):
        pair = max(self.rows["reference"].width, self.rows["input"].width) + 2 * DUMMY_CLEAR
        tracks = PITCH * (len(TRACKS) - 1) + 2 * (PAD + EDGE)
        inner = max(pair, tracks)
        return max(inner + 2 * (MARGIN + kit.length("ptap1_minLW")),
                   self.rows["tail"].width + 2 * (MARGIN + kit.length("ptap1_minLW") + ROW_MARGIN),
                   self.rows["nmos"].width + 2 * ROW_MARGIN, self.rows["pmos"].width + 2 * ROW_MARGIN)

    def plan(self, width):
        """Places the rows and tracks across `width` and puts every bus and strap on a level."""
        self.width = width
        centre = width / 2
        self.track = {net: [snap(centre + (slot - (len(TRACKS) - 1) / 2) * PITCH) for slot in slots]
                      for net, slots in self.slots.items()}
        self.ox = {name: snap(centre - row.width / 2) for name, row in self.rows.items()}
        ring = kit.length("ptap1_minLW")
        self.ring_x = (MARGIN, width - MARGIN)
        self.inner_x = (MARGIN + ring, width - MARGIN - ring)

        self.buses = {"tail": self.bus_items(["tail"], "vss"), "nmos": self.bus_items(["nmos"], "vss"),
                      "pmos": self.bus_items(["pmos"], "vdd")}
        self.straps = {name: self.strap_items(name) for name in self.rows}
        self.ties = {name: self.tie_items(name) for name in PAIRS}
        self.levels = {name: nest(items) for name, items in self.buses.items()}
        for name in self.rows:
            self.levels[f"{name}_gates"] = (pack(self.straps[name], self.ties[name]) if name in PAIRS
                                            else nest(self.straps[name], NEAR.get(name, ())))

        # the pairs share their buses when both rows put the same nets at the same places
        ref, inp = (self.rows[name].strips(self.ox[name]) for name in PAIRS)
        self.shared = [(s.net, s.x) for s in ref] == [(s.net, s.x) for s in inp]
        if self.shared:
            # dp beside the reference row and dn beside the input row, with tail between them, so that dp and dn
            # each have one row and the tail bus for neighbours
            self.buses["pairs"] = self.bus_items(["reference", "input"], None, even=True)
            order = ("dp", "tail", "dn")
            for item in self.buses["pairs"]:
                if item.net not in order:
                    raise CanardError(f"cmp_bank: the pair rows have a bus on {item.net}")
                item.level = order.index(item.net)
            self.pairs_gap = 2 * EDGE + PITCH * (len(order) - 1)
        else:
            self.buses["reference"] = self.bus_items(["reference"], None, even=True)
            self.buses["input"] = self.bus_items(["input"], None, even=True)
            counts = [pack(self.buses[name]) for name in PAIRS]
            self.pairs_gap = 2 * EDGE + PITCH * (sum(counts) - 1)

        for name, items in list(self.buses.items()) + list(self.straps.items()):
            for item in items:
                limits = self.inner_x if name in ("tail", "reference", "input", "pairs") else (0, width)
                if item.lo < limits[0] + SPACE or item.hi > limits[1] - SPACE:
                    raise CanardError(f"cmp_bank: {item.net} on the {name} row reaches past its room "
                                      f"({item.lo:.3f} to {item.hi:.3f} um, room {limits[0]:.3f} to {limits[1]:.3f} um)")

    def bus_items(self, names, rail, even=False):
        xs = {}
        for name in names:
            for strip in self.rows[name].strips(self.ox[name]):
                if not strip.dummy and strip.net != rail:
                    xs.setdefault(strip.net, set()).add(strip.x)
        items = []
        for net, places in sorted(xs.items()):
            if net in self.track:
                places = places | set(self.track[net])
            elif len(places) < 2:
                continue
            items.append(Item(net, min(places) - PAD, max(places) + PAD, places=tuple(sorted(places))))

        # a common-centroid row puts dp's strips outside dn's, so their pads and the gaps between them differ: with
        # `even`, a bus and its mirror image are bars as tall as a pad over the span that either needs, mirrored
        # about the comparator's middle, so that neither loads its net more
        by_net = {item.net: item for item in items} if even else {}
        spans = {}
        for item in items:
            partner = by_net.get(MIRROR.get(item.net))
            if partner:
                ends = (item.lo, item.hi, partner.lo, partner.hi)
                spans[item.net] = (snap(min(min(ends), self.width - max(ends))), snap(max(max(ends), self.width - min(ends))))
        for item in items:
            if item.net in spans:
                item.lo, item.hi = spans[item.net]
                item.bar = True
        return items

    def strap_items(self, name):
        xs = {}
        for gate in self.rows[name].gates(self.ox[name]):
            if not gate.dummy:
                xs.setdefault(gate.net, []).append(gate)
        items = []
        for net, gates in sorted(xs.items()):
            if net not in self.track:
                raise CanardError(f"cmp_bank: gate net {net} has no track")
            lo = min(min(g.x - max(g.length / 2, 0.15) for g in gates), min(self.track[net]) - PAD)
            hi = max(max(g.x + max(g.length / 2, 0.15) for g in gates), max(self.track[net]) + PAD)
            items.append(Item(net, lo, max(hi, lo + MIN_STRAP)))
        return items

    def tie_items(self, name):
        """The dummies' ties to the ring, on level 0 of the gate side."""
        strips = [s for s in self.rows[name].strips(self.ox[name]) if s.dummy]
        left = [s for s in strips if s.x < self.width / 2]
        right = [s for s in strips if s.x > self.width / 2]
        return [Item("vss", self.inner_x[0] - 0.2, max(s.x1 for s in left)),
                Item("vss", min(s.x0 for s in right), self.inner_x[1] + 0.2)]

    def needs(self):
        return {"levels": dict(self.levels), "pairs_gap": self.pairs_gap,
                "heights": {name: row.height for name, row in self.rows.items()}}


@dataclass
class Floorplan:
    """Heights shared by every comparator of the bank, bottom to top."""
    rail: float
    tail: float         # diffusion edge of each row
    ring: tuple
    reference: float
    input: float
    nmos: float
    pmos: float
    nwell: float
    ntap: float
    top: float
    clock: float


def floorplan(comparators):
    need = [c.needs() for c in comparators]
    levels = {key: max(n["levels"][key] for n in need) for key in need[0]["levels"]}
    height = {key: max(n["heights"][key] for n in need) for key in need[0]["heights"]}
    bar = kit.length("ptap1_minLW")
    rail = PORT_END
    tail = rail + bar + span(levels["tail"])
    clock = tail + height["tail"] + EDGE
    ring0 = tail + height["tail"] + span(levels["tail_gates"])
    reference = ring0 + bar + span(levels["reference_gates"]) + height["reference"]
    inp = reference + max(n["pairs_gap"] for n in need)
    ring1 = inp + height["input"] + span(levels["input_gates"]) + bar
    nmos = ring1 + span(levels["nmos"])
    pmos_gates = (nmos + height["nmos"] + 2 * EDGE + PITCH * (levels["nmos_gates"] - 1) + NWELL_GAP
                  + PITCH * (levels["pmos_gates"] - 1))
    pmos = pmos_gates + height["pmos"]
    nwell = pmos_gates - kit.rule("NW_c")
    ntap = pmos + span(levels["pmos"])
    return Floorplan(rail, tail, (ring0, ring1), reference, inp, nmos, pmos, nwell, ntap, ntap + bar + PORT_END, clock)


class Drawing:
    """Draws one comparator into its own cell at the floorplan's heights."""

    def __init__(self, layout, cell, comparator, plan):
        self.layout, self.cell, self.c, self.plan = layout, cell, comparator, plan
        self.route = Router(layout, cell)
        self.track_y = {}

    def level_y(self, edge, outward, level):
        return snap(edge + outward * (EDGE + PITCH * level))

    def draw(self):
        c, plan, route = self.c, self.plan, self.route
        bar = kit.length("ptap1_minLW")
        yd = {"tail": plan.tail, "reference": plan.reference, "input": plan.input, "nmos": plan.nmos, "pmos": plan.pmos}
        for name, row in c.rows.items():
            row.instances(self.cell, c.ox[name], yd[name])
            for box in row.implant_bridges(c.ox[name], yd[name]):
                route.rect("pSD", *box)
        self.ring(bar)

        # diffusion sides: buses, and the rail nets straight to their tap
        ring_top_mid, ntap_mid = plan.ring[1] - bar / 2, plan.ntap + bar / 2
        self.diffusion("tail", yd["tail"], {b.net: self.level_y(yd["tail"], -1, b.level) for b in c.buses["tail"]},
                       "vss", plan.rail + bar / 2)
        self.diffusion("nmos", yd["nmos"], {b.net: self.level_y(yd["nmos"], -1, b.level) for b in c.buses["nmos"]},
                       "vss", ring_top_mid)
        self.diffusion("pmos", yd["pmos"], {b.net: self.level_y(yd["pmos"], 1, b.level) for b in c.buses["pmos"]},
                       "vdd", ntap_mid)
        if c.shared:
            ys = {b.net: self.level_y(yd["reference"], 1, b.level) for b in c.buses["pairs"]}
            for name in PAIRS:
                self.diffusion(name, yd[name], ys, None, None, draw_buses=False)
            self.buses(c.buses["pairs"], ys)
        else:
            self.diffusion("reference", yd["reference"],
                           {b.net: self.level_y(yd["reference"], 1, b.level) for b in c.buses["reference"]}, None, None)
            self.diffusion("input", yd["input"],
                           {b.net: self.level_y(yd["input"], -1, b.level) for b in c.buses["input"]}, None, None)

        # gate sides: straps, and the dummies tied to the ring
        for name, row in c.rows.items():
            edge = row.gate_edge(yd[name])
            outward = 1 if row.down else -1
            ys = {s.net: self.level_y(edge, outward, s.level) for s in c.straps[name]}
            self.gates(name, yd[name], ys)
            if name in PAIRS:
                self.ties(name, yd[name], self.level_y(edge, outward, 0))

        self.columns(plan.rail + bar / 2, plan.ring[0] + bar / 2, bar)
        self.tracks()

    def ring(self, bar):
        """The closed ptap ring around both pair rows, Metal1 over all of it."""
        (x0, x1), (y0, y1) = self.c.ring_x, self.plan.ring
        d = self.layout.dbu
        for x, y, w, l in ((x0, y0, x1 - x0, bar), (x0, y1 - bar, x1 - x0, bar),
                           (x0, y0 + bar, bar, y1 - y0 - 2 * bar), (x1 - bar, y0 + bar, bar, y1 - y0 - 2 * bar)):
            tap = pcells.pcell(self.layout, "ptap1", w=snap(w), l=snap(l))
            self.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(round(snap(x) / d), round(snap(y) / d))))
        for box in ((x0, y0, x1, y0 + bar), (x0, y1 - bar, x1, y1), (x0, y0, x0 + bar, y1), (x1 - bar, y0, x1, y1)):
            self.route.rect("Metal1", *box)

    def columns(self, rail_mid, ring_mid, bar):
        """Metal1 from the ring's sides down to the vss rail."""
        x0, x1 = self.c.ring_x
        self.route.rect("Metal1", x0, rail_mid, x0 + bar, ring_mid)
        self.route.rect("Metal1", x1 - bar, rail_mid, x1, ring_mid)

    def diffusion(self, name, yd, bus_y, rail, rail_y, draw_buses=True):
        row, route = self.c.rows[name], self.route
        for strip in row.strips(self.c.ox[name], yd):
            if strip.dummy:
                continue
            if strip.net == rail:
                route.rect("Metal1", strip.x0, strip.near, strip.x1, rail_y)
            elif strip.net in bus_y:
                y = bus_y[strip.net]
                route.rect("Metal1", strip.x0, strip.near, strip.x1, y)
                route.via("Metal1", strip.x, y)
            else:
                # the node between two series fingers has no wire: a narrow finger's strip alone would be under the
                # kit's Metal1 area, so it grows towards the buses
                length = abs(strip.far - strip.near)
                short = kit.rule("M1_d") / (strip.x1 - strip.x0) - length
                if short > 0:
                    outward = strip.near - strip.far
                    route.rect("Metal1", strip.x0, strip.near, strip.x1,
                               strip.near + math.copysign(snap(short + router.GRID), outward))
        if draw_buses:
            self.buses(self.c.buses[name], bus_y)

    def buses(self, items, bus_y):
        half = metal2_pad() / 2
        for item in items:
            y = bus_y[item.net]
            if item.bar:
                self.route.rect("Metal2", item.lo + PAD - half, y - half, item.hi - PAD + half, y + half)
            else:
                self.route.wire("Metal2", item.lo + PAD, y, item.hi - PAD, y, LINE)
            # pads closer than the kit's space would leave a notch in the bus: fill it to the pads' own edges
            for a, b in zip(item.places, item.places[1:]):
                if b - a < 2 * half + router.min_space("Metal2"):
                    self.route.rect("Metal2", a, y - half, b, y + half)
            for x in self.c.track.get(item.net, ()):
                self.route.via("Metal2", x, y)
            if item.net in self.c.track:
                self.track_y.setdefault(item.net, []).append(y)

    def gates(self, name, yd, strap_y):
        row, route = self.c.rows[name], self.route
        for gate in row.gates(self.c.ox[name], yd):
            if gate.dummy:
                continue
            y = strap_y[gate.net]
            route.rect("GatPoly", gate.x0, gate.end, gate.x1, y)
            route.gate_contact(gate.x, y, gate.length)
        for item in self.c.straps[name]:
            y, tracks = strap_y[item.net], self.c.track[item.net]
            places = [gate.x for gate in row.gates(self.c.ox[name], yd) if gate.net == item.net and not gate.dummy]
            lo, hi = min(places + tracks) - STRAP, max(places + tracks) + STRAP
            route.rect("Metal1", lo, y - STRAP, max(hi, lo + MIN_STRAP), y + STRAP)
            for x in tracks:
                route.via("Metal1", x, y)
                route.via("Metal2", x, y)
            self.track_y.setdefault(item.net, []).append(y)

    def ties(self, name, yd, y):
        """Each dummy's gate and both its strips to one Metal1 bar that reaches into the ring."""
        row, route = self.c.rows[name], self.route
        for gate in row.gates(self.c.ox[name], yd):
            if gate.dummy:
                route.rect("GatPoly", gate.x0, gate.end, gate.x1, y)
                route.gate_contact(gate.x, y, gate.length)
        for strip in row.strips(self.c.ox[name], yd):
            if strip.dummy:
                route.rect("Metal1", strip.x0, strip.far, strip.x1, y)
        for item in self.c.ties[name]:
            route.rect("Metal1", item.lo, y - STRAP, item.hi, y + STRAP)

    def tracks(self):
        """Metal3 tracks through their vias; the ports' tracks run on to the bank's edge. A track and its mirror image
        span the same heights: dp's pair bus lies below dn's, and dn's track runs down as far, so that both cross
        the same buses."""
        route, plan = self.route, self.plan
        spans = {}
        for net, ys in self.track_y.items():
            low, high = min(ys), max(ys)
            if net in INPUTS:
                low = 0.0
            if net in OUTPUTS:
                high = plan.top
            if net == "clk":
                low = min(low, plan.clock)
            spans[net] = (low, high)
        if self.c.shared:
            # the tail track runs down from the tail bus across dp's bar; it goes on across dn's bar above, so
            # that both bars have the same crossing
            low, high = spans["tail"]
            spans["tail"] = (low, max(high, snap(min(self.track_y["dn"]) + PITCH / 2)))
        even = {}
        for net, (low, high) in spans.items():
            other_low, other_high = spans.get(MIRROR.get(net), (low, high))
            even[net] = (min(low, other_low), max(high, other_high))
        for net, (low, high) in even.items():
            for x in self.c.track[net]:
                if net == "clk":
                    route.via("Metal3", x, plan.clock)
                route.wire("Metal3", x, low + LINE / 2 if net in INPUTS else low,
                           x, high - LINE / 2 if net in OUTPUTS else high, LINE)
        for nets in TRACKS:
            used = sorted(even[net] for net in nets if net in even)
            for (_, top), (bottom, _) in zip(used, used[1:]):
                if bottom - top < PITCH:
                    raise CanardError(f"cmp_bank: the nets of track {'/'.join(nets)} come within {bottom - top:.3f} um")


def draw(comparator_sizes):
    """The layout and its top cell cmp_bank for the sizes of every comparator (canard.params.Comparator)."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    shapes = Shapes(layout)
    sizes = [comparator_sizes.for_comparator(k) for k in range(params.COMPARATORS)]
    comparators = [Comparator(shapes, devices) for devices in sizes]
    width = snap(-(-max(c.min_width() for c in comparators) // 0.01) * 0.01)
    for c in comparators:
        c.plan(width)
    plan = floorplan(comparators)

    # comparators of equal sizes share one cell
    cells, placed = {}, []
    for k, (c, devices) in enumerate(zip(comparators, sizes)):
        key = tuple(sorted(devices.items()))
        if key not in cells:
            cell = layout.create_cell(SLICE if not cells else f"{SLICE}_{len(cells)}")
            Drawing(layout, cell, c, plan).draw()
            cells[key] = cell
        top.insert(db.CellInstArray(cells[key].cell_index(), db.Trans(round(k * width / layout.dbu), 0)))
        placed.append(c)

    route = Router(layout, top)
    total = snap(width * params.COMPARATORS)
    bar = kit.length("ptap1_minLW")
    d = layout.dbu
    for name, y in (("ptap1", plan.rail), ("ntap1", plan.ntap)):
        tap = pcells.pcell(layout, name, w=total, l=bar)
        top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, round(snap(y) / d))))
        route.rect("Metal1", 0, y, total, y + bar)
    route.rect("NWell", 0, plan.nwell, total, plan.ntap + bar)
    route.wire("Metal4", 0, plan.clock, total, plan.clock, CLOCK_LINE)

    # ports
    route.label("Metal1", total / 2, plan.rail + bar / 2, "vss")
    route.label("Metal1", total / 2, plan.ntap + bar / 2, "vdd")
    route.label("Metal4", total / 2, plan.clock, "clk")
    for k, c in enumerate(placed):
        for net in INPUTS:
            route.label("Metal3", k * width + c.track[net][0], 0.2, f"{net}{k}")
        for net in OUTPUTS:
            route.label("Metal3", k * width + c.track[net][0], plan.top - 0.2, f"{net}{k}")
    return layout, top, width, plan


def main(sizing=None, out=None):
    from pathlib import Path
    layout, top, width, plan = draw(params.comparator(sizing))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"cmp_bank: {params.COMPARATORS} comparators of {width:.2f} um, {box.width():.2f} x {box.height():.2f} um "
          f"({box.width() * box.height():.0f} um2) -> {out}")
