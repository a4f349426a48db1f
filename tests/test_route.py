# Router geometry

import klayout.db as db
import pytest

from hoplib import route


def box(x1, y1, x2, y2):
    return route.rect(x1, y1, x2, y2)


@pytest.mark.parametrize("gap, near", [(0.175, True), (0.18, False), (0.185, False)])
def test_spacing_both_orders(gap, near):
    one, other = box(0, 0, 1, 0.16), box(0, 0.16 + gap, 1, 0.32 + gap)
    assert route.closer(one, other, 0.18) is near
    assert route.closer(other, one, 0.18) is near


def test_corner_to_corner_is_measured_straight():
    one, other = box(0, 0, 0.2, 0.2), box(0.33, 0.33, 0.5, 0.5)
    assert route.distance(one, other) == pytest.approx(0.1838, abs=1e-3)
    assert route.closer(one, other, 0.18) is False
    assert route.closer(one, other, 0.19) is True


def test_boxes_snap_outward_to_the_grid():
    shape = route.rect(0.1011, 0.2049, 0.3012, 0.4)
    assert (shape.left, shape.bottom, shape.right, shape.top) == (100, 200, 305, 400)


def test_notch_in_one_net_counts_and_a_joined_one_does_not():
    board = route.Board()
    board.add("Metal1", box(0, 0, 1, 0.16), "a")
    assert board.conflicts("Metal1", box(0, 0.26, 1, 0.42), "a")
    board.add("Metal1", box(0.4, 0, 0.56, 0.42), "a")
    assert not board.conflicts("Metal1", box(0, 0.26, 1, 0.42), "a")
