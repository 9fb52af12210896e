import pytest

from canard import CanardError
from canard.layout.placer import DUMMY, place, shape

DEFAULT = {"cs1_p": 4, "cs2_p": 4, "cf_p": 8, "cs1_n": 4, "cs2_n": 4, "cf_n": 8}


def offsets(p):
    cr, cc = p.center()
    return {g: (p.centroid(g)[0] - cr, p.centroid(g)[1] - cc) for g in p.counts}


def test_default_array_is_exactly_common_centroid():
    p = place(DEFAULT)
    assert (p.rows, p.cols) == (6, 10)
    assert all(abs(dr) < 1e-12 and abs(dc) < 1e-12 for dr, dc in offsets(p).values())
    assert {g: len(p.units(g)) for g in DEFAULT} == DEFAULT


def test_ring_is_closed_and_all_dummy():
    p = place(DEFAULT)
    ring = p.ring()
    assert len(ring) == 2 * (p.rows + p.cols) - 4
    assert all(p.grid[pos] == DUMMY for pos in ring)


def test_without_ring():
    p = place(DEFAULT, ring=False)
    assert (p.rows, p.cols) == (4, 8)
    assert DUMMY not in p.grid.values()


def test_odd_counts_stay_within_one_step():
    p = place({**DEFAULT, "cs1_p": 5, "cs1_n": 5})
    assert all(abs(dr) <= 1 and abs(dc) <= 1 for dr, dc in offsets(p).values())
    assert len(p.units("cs1_p")) == 5


@pytest.mark.parametrize("counts", [{"a": 3, "b": 1}, {"b": 1, "a": 3}, {"a": 1}, {"a": 7, "b": 2, "c": 5}])
def test_small_and_reordered_groups(counts):
    p = place(counts)
    assert {g: len(p.units(g)) for g in counts} == counts
    assert all(abs(dr) <= 1 and abs(dc) <= 1 for dr, dc in offsets(p).values())


def test_group_order_does_not_change_the_centroids():
    forward = place({"a": 6, "b": 2})
    backward = place({"b": 2, "a": 6})
    assert offsets(forward)["a"] == pytest.approx(offsets(backward)["a"])


def test_shape_prefers_no_waste_then_square():
    assert shape(32) == (4, 8)
    assert shape(36) == (6, 6)


@pytest.mark.parametrize("counts", [{}, {"a": 0}, {"a": -1}, {"a": 2.0}, {DUMMY: 2}])
def test_bad_counts_fail(counts):
    with pytest.raises(CanardError):
        place(counts)
