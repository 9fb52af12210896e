import subprocess
import sys

import klayout.db as db

from canard.layout import cap_array, kit
from conftest import CASES, ROOT, need_tools

SWAP = {"p": "n", "n": "p"}


def swapped(net):
    return net if net == "vss" else net[:-1] + SWAP[net[-1]]


def test_tracks_mirror_the_sides_about_a_middle_vss():
    nets = cap_array.TRACK_NETS
    assert [swapped(net) for net in reversed(nets)] == nets
    assert nets[0] == nets[len(nets) // 2] == nets[-1] == "vss"
    middle = len(nets) // 2
    assert all(net.endswith("_p") for net in nets[1:middle]) and all(net.endswith("_n") for net in nets[middle + 1:-1])


def test_neighbouring_columns_face_each_other_with_one_net():
    pitch = 4.0
    for col in range(4):
        here, there = cap_array.line_offsets(col, pitch), cap_array.line_offsets(col + 1, pitch)
        assert max(here, key=here.get) == min(there, key=there.get)
        assert here["vss"] == 0.0


def test_drawn_ports_sit_on_their_sides(tmp_path):
    """p trunks left of the array and n trunks right of it, the summing buses above and below."""
    need_tools("klayout")
    gds = tmp_path / "cap_array.gds"
    done = subprocess.run([sys.executable, "-m", "canard", "layout", "--cell", "cap_array", "--out", str(gds),
                           "--sizing", str(CASES / "checker" / "sizing_4_4_8.json")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("cap_array")
    mim = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("MIM.drawing")))).bbox()
    labels = {}
    for metal in ("Metal2", "TopMetal1"):
        for shape in top.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each():
            labels[shape.text.string] = shape.text.trans.disp
    assert set(labels) == set(cap_array.PORTS)
    for side in ("p", "n"):
        for part in ("cs1", "cs2", "cf"):
            x = labels[f"{part}_{side}"].x
            assert x < mim.left if side == "p" else x > mim.right, f"{part}_{side}"
    assert labels["sum_p"].y > mim.top and labels["sum_n"].y < mim.bottom
