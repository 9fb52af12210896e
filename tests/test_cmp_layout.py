import json
import subprocess
import sys

import klayout.db as db
import pytest

from canard import CanardError, netlist, params
from canard.layout import kit
from canard.layout.cmp_bank import (COUNTERPART, MIRROR, NMOS_HALF, PMOS_HALF, SPACE, Item, mirrored_row, nest, pack,
                                    pair_fingers)
from conftest import ROOT, need_tools

ROLES = {"tail": ("nmos", 4.0, 0.13, 2), "ip": ("nmos", 4.0, 0.2, 2), "in": ("nmos", 4.0, 0.2, 2),
         "rn": ("nmos", 4.0, 0.2, 2), "rp": ("nmos", 4.0, 0.2, 2), "lnp": ("nmos", 2.0, 0.13, 1),
         "lnn": ("nmos", 2.0, 0.13, 1), "lpp": ("pmos", 2.0, 0.13, 1), "lpn": ("pmos", 2.0, 0.13, 1)}
SMALL = {role: (kind, w, 0.13, 1) for role, kind, w in (
    ("sxp", "pmos", 1.0), ("sxn", "pmos", 1.0), ("sdp", "pmos", 1.0), ("sdn", "pmos", 1.0),
    ("bpp", "pmos", 1.0), ("bpn", "pmos", 1.0), ("bnp", "nmos", 0.5), ("bnn", "nmos", 0.5),
    ("gpa", "pmos", 2.0), ("gpb", "pmos", 2.0), ("gna", "nmos", 0.5), ("gnb", "nmos", 0.5),
    ("hpa", "pmos", 2.0), ("hpb", "pmos", 2.0), ("hna", "nmos", 0.5), ("hnb", "nmos", 0.5))}
NOMINAL = ROLES | SMALL
# other widths, lengths and finger counts, with fingers under the kit's 0.3 um contact width
OTHER = NOMINAL | {"tail": ("nmos", 6.0, 0.2, 3), "ip": ("nmos", 8.0, 0.3, 4), "in": ("nmos", 8.0, 0.3, 4),
                   "rn": ("nmos", 3.0, 0.13, 2), "rp": ("nmos", 3.0, 0.13, 2), "lpp": ("pmos", 4.0, 0.15, 2),
                   "lpn": ("pmos", 4.0, 0.15, 2), "gna": ("nmos", 0.2, 0.13, 1), "gnb": ("nmos", 0.25, 0.13, 1),
                   "hna": ("nmos", 0.2, 0.13, 1), "hnb": ("nmos", 0.25, 0.13, 1), "gpa": ("pmos", 1.2, 0.13, 2),
                   "hpa": ("pmos", 1.2, 0.13, 2), "bpp": ("pmos", 1.6, 0.15, 2), "bpn": ("pmos", 1.6, 0.15, 2),
                   "bnp": ("nmos", 0.3, 0.13, 1), "bnn": ("nmos", 0.3, 0.13, 1)}


def sizing(folder, devices):
    path = folder / "sizing.json"
    entry = {role: {"kind": kind, "w_um": w, "l_um": l, "ng": ng} for role, (kind, w, l, ng) in devices.items()}
    path.write_text(json.dumps({"comparator": {"vcm": 0.55, "devices": entry}}))
    return path


def draw(folder, devices):
    need_tools("klayout")
    gds = folder / "cmp_bank.gds"
    done = subprocess.run([sys.executable, "-m", "canard", "layout", "--cell", "cmp_bank", "--out", str(gds),
                           "--sizing", str(sizing(folder, devices))], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("nominal"), NOMINAL)


def layer(layout, name):
    return layout.layer(*kit.layer(name))


def pair_rows(layout):
    """For each closed ptap ring: the ring's net and the NMOS rows inside it, each left to right as the nets of source,
    gate and drain. Connectivity is read through Cont and Metal1 only, so a dummy's tie to the ring shows and the
    pairs' nets stay apart. Nets are given by cluster id, since they live only as long as the extraction."""
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ, poly, cont, metal1, psd, nwell = (l2n.make_layer(layer(layout, f"{name}.drawing"), name) for name in
                                             ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"))
    ptap = activ & psd
    nactiv = activ - psd - nwell
    gate, sd = nactiv & poly, nactiv - poly
    for region, name in ((ptap, "ptap"), (gate, "gate"), (sd, "sd")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": sd, "G": gate, "P": poly})
    for region in (poly, sd, ptap, cont, metal1):
        l2n.connect(region)
    for region in (poly, sd, ptap, metal1):
        l2n.connect(region, cont)
    l2n.extract_netlist()
    devices = list(l2n.netlist().circuit_by_name(top.name).each_device())

    taps = db.Region(top.begin_shapes_rec(layer(layout, "Activ.drawing"))) & \
        db.Region(top.begin_shapes_rec(layer(layout, "pSD.drawing")))
    found = []
    for ring in (polygon.to_dtype(layout.dbu) for polygon in taps.merged().each() if polygon.holes()):
        assert ring.holes() == 1, "a ring has one opening"
        hole = db.DPolygon(list(ring.each_point_hole(0))).bbox()
        net = l2n.probe_net(ptap, db.DPoint(ring.bbox().left + 0.1, ring.bbox().center().y))
        rows = {}
        for device in devices:
            centre = device.trans.disp
            if hole.contains(db.DPoint(centre.x, centre.y)):
                nets = [device.net_for_terminal(i) for i in range(3)]
                rows.setdefault(round(centre.y, 2), []).append((centre.x, [n.cluster_id if n else None for n in nets]))
        found.append((net.cluster_id if net else None, [[nets for _, nets in sorted(row)] for _, row in sorted(rows.items())]))
    return found


def test_every_port_is_labelled_once_on_metal(nominal):
    top = nominal.top_cell()
    metals = {f"Metal{n}" for n in range(1, 6)} | {"TopMetal1", "TopMetal2"}
    labels = []
    for index in nominal.layer_indexes():
        info = nominal.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            name = next((n for n, spec in kit.layers().items() if spec == (info.layer, info.datatype)), "")
            labels.append((shape.text_string, name, shape.text_pos))
    assert sorted(text for text, _, _ in labels) == sorted(netlist.cmp_bank_ports())
    for text, name, position in labels:
        metal, _, purpose = name.partition(".")
        assert metal in metals and purpose == "text", f"{text} is labelled on {name}"
        drawn = db.Region(top.begin_shapes_rec(layer(nominal, f"{metal}.drawing")))
        assert drawn.interacting(db.Region(db.Box(position, position).enlarged(1))).count() == 1, \
            f"{text} lies on no {metal}"


def test_five_comparators_are_drawn_alike(nominal):
    top = nominal.top_cell()
    placed = sorted((inst for inst in top.each_inst() if inst.cell.name.startswith("comparator")),
                    key=lambda inst: inst.trans.disp.x)
    assert len(placed) == 5
    steps = {b.trans.disp.x - a.trans.disp.x for a, b in zip(placed, placed[1:])}
    assert len(steps) == 1 and steps.pop() > 0 and len({inst.trans.disp.y for inst in placed}) == 1
    for index in nominal.layer_indexes():
        first = db.Region(placed[0].cell.begin_shapes_rec(index))
        for inst in placed[1:]:
            assert (db.Region(inst.cell.begin_shapes_rec(index)) ^ first).is_empty(), \
                f"{inst.cell.name} differs from {placed[0].cell.name} on {nominal.get_info(index)}"


def check_pair_rows(layout, fingers):
    """fingers: of the reference row and of the input row above it, dummies aside."""
    rings = pair_rows(layout)
    assert len(rings) == 5
    for ring_net, rows in rings:
        assert ring_net is not None
        assert [len(row) for row in rows] == [count + 2 for count in fingers], "two pair rows, a dummy at each end"
        for row in rows:
            for nets in (row[0], row[-1]):
                assert nets == [ring_net] * 3, "a dummy has gate, source and drain on the ring's net"
            for _, gate, _ in row[1:-1]:
                assert gate is not None and gate != ring_net


def test_each_pair_row_has_a_dummy_at_both_ends(nominal):
    check_pair_rows(nominal, [4, 4])


def test_other_widths_lengths_and_finger_counts_still_draw(tmp_path):
    check_pair_rows(draw(tmp_path, OTHER), [4, 8])


def test_a_sizing_without_the_comparator_fails(tmp_path):
    need_tools("klayout")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"array": {}}))
    done = subprocess.run([sys.executable, "-m", "canard", "layout", "--cell", "cmp_bank", "--sizing", str(path),
                           "--out", str(tmp_path / "x.gds")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "no comparator entry" in done.stderr
    assert not (tmp_path / "x.gds").exists()


def test_pack_keeps_the_space_between_pieces_on_one_level():
    apart = [Item("a", 0.0, 1.0), Item("b", 1.0 + SPACE, 2.0)]
    assert pack(apart) == 1
    close = [Item("b", 1.0 + SPACE - 0.005, 2.0), Item("a", 0.0, 1.0)]
    assert pack(close) == 2 and {item.net: item.level for item in close} == {"a": 0, "b": 1}


def test_pack_keeps_level_zero_for_fixed_pieces():
    tie = Item("vss", 0.0, 1.0)
    strap = Item("inp", 0.5, 3.0)
    assert pack([strap], [tie]) == 2 and strap.level == 1


def test_pack_puts_crossing_mirror_nets_on_neighbouring_levels_the_left_one_nearer():
    for left, right in (("xp", "xn"), ("xn", "xp")):
        items = [Item(left, 0.0, 3.0), Item(right, 2.0, 5.0)]
        assert pack(items) == 2 and {item.net: item.level for item in items} == {left: 0, right: 1}


def devices(table):
    return {role: params.Device(kind, w, l, ng) for role, (kind, w, l, ng) in table.items()}


def test_nmos_and_pmos_rows_are_mirror_images_of_their_halves():
    for table in (NOMINAL, OTHER):
        for half in (NMOS_HALF, PMOS_HALF):
            fingers = mirrored_row(devices(table), half)
            count = len(fingers) // 2
            assert len(fingers) == 2 * count and {f.role for f in fingers[:count]} == {role for role, _ in half}
            for left, right in zip(fingers[:count], reversed(fingers[count:])):
                assert right.role == COUNTERPART[left.role] and (right.w, right.l) == (left.w, left.l)
                assert (right.left, right.gate, right.right) == tuple(MIRROR.get(net, net) for net in
                                                                      (left.right, left.gate, left.left))


def test_every_drain_of_a_pair_row_faces_a_drain_of_the_other_device():
    for table, counts in ((NOMINAL, 2), (OTHER, 4)):
        row = pair_fingers(devices(table), "ip", "in")
        assert [f.role for f in row] == ["dummy"] + ["ip", "in", "in", "ip"] * (counts // 2) + ["dummy"]
        for a, b in zip(row[1:-2], row[2:-1]):
            assert (a.right, b.left) in (("dp", "dn"), ("dn", "dp"), ("tail", "tail"))


def levels(items):
    return {item.net: item.level for item in items}


def test_nest_puts_the_named_net_of_a_crossing_pair_nearer_in_both_orders():
    for near, far in (("xp", "xn"), ("xn", "xp")):
        items = [Item("xp", 0.0, 3.0), Item("xn", 2.0, 5.0)]
        assert nest(items, near=(near,)) == 2 and levels(items) == {near: 0, far: 1}


def test_nest_puts_pairs_on_mirror_levels_and_fills_their_room():
    # out and outb cross each other over the whole row, xp and xn in its middle; yp and yn fit beside them
    items = [Item("out", 0.0, 8.0), Item("outb", 0.5, 8.5), Item("xp", 2.0, 5.0), Item("xn", 3.5, 6.5),
             Item("yp", 0.5, 1.9), Item("yn", 7.0, 8.0)]
    assert nest(items, near=("xp",)) == 4
    assert levels(items) == {"out": 0, "xp": 1, "yn": 1, "xn": 2, "yp": 2, "outb": 3}


def test_nest_puts_a_net_without_partner_on_level_zero_and_a_pair_without_room_in_the_middle():
    items = [Item("xp", 0.0, 3.0), Item("xn", 2.0, 5.0), Item("clk", 1.0, 4.0), Item("yp", 1.0, 2.0),
             Item("yn", 3.0, 4.0)]
    assert nest(items) == 4 and levels(items) == {"clk": 0, "xp": 1, "yp": 2, "yn": 2, "xn": 3}


def test_nest_of_pairs_that_fit_side_by_side_is_pack():
    items = [Item("xp", 0.0, 1.0), Item("xn", 4.0, 5.0), Item("yp", 0.5, 2.0), Item("yn", 3.0, 4.5)]
    assert nest(items) == 2 and levels(items) == {"yp": 0, "yn": 0, "xp": 1, "xn": 1}


def test_nest_fails_for_two_overlapping_nets_without_partner():
    with pytest.raises(CanardError, match="both need level 0"):
        nest([Item("xp", 0.0, 3.0), Item("xn", 2.0, 5.0), Item("clk", 1.0, 4.0), Item("tail", 3.5, 6.0)])
