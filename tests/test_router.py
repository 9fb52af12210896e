import klayout.db as db
import pytest

from canard import CanardError
from canard.layout import kit
from canard.layout.router import Router, Tracks


def router():
    layout = db.Layout()
    layout.dbu = 0.001
    return Router(layout, layout.create_cell("t")), layout


def area_um2(layout, name):
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
    return [p.area() * layout.dbu ** 2 for p in region.each()]


def test_tracks_at_and_just_past_the_width_limit():
    assert Tracks("Metal3", 0, 0.8, 4, 0.2).at(3) == pytest.approx(2.4)
    with pytest.raises(CanardError, match="width 0.195"):
        Tracks("Metal3", 0, 0.8, 4, 0.195)


def test_tracks_at_and_just_past_the_space_limit():
    Tracks("Metal3", 0, 0.51, 4, 0.3)   # 0.21 um space, the kit's Mn.b
    with pytest.raises(CanardError, match="space 0.205"):
        Tracks("Metal3", 0, 0.505, 4, 0.3)


def test_track_index_out_of_range_fails():
    with pytest.raises(CanardError, match="no track 4"):
        Tracks("Metal3", 0, 0.8, 4, 0.3).at(4)


def test_wire_must_be_manhattan():
    r, _ = router()
    with pytest.raises(CanardError, match="not Manhattan"):
        r.wire("Metal3", 0, 0, 1, 1, 0.3)


def test_via_pads_meet_enclosure_and_minimum_area():
    r, layout = router()
    r.via("Metal2", 0, 0)
    cut = area_um2(layout, "Via2.drawing")
    assert cut == [pytest.approx(0.19 * 0.19)]
    for metal in ("Metal2.drawing", "Metal3.drawing"):
        assert area_um2(layout, metal)[0] >= kit.rule("Mn_d")


def test_topvia1_pads_by_the_kits_rules():
    r, layout = router()
    r.via("Metal5", 0, 0)
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("TopMetal1.drawing"))))
    box = region.bbox()
    # TopMetal1 enclosure of TopVia1 is 0.42 um: 0.42 + 2 x 0.42 = 1.26 um, raised to TM1.a = 1.64 um
    assert box.width() * layout.dbu == pytest.approx(1.64)


def test_no_via_above_the_top_metal():
    r, _ = router()
    with pytest.raises(CanardError, match="no via above TopMetal2"):
        r.via("TopMetal2", 0, 0)
