# ==================================================================
# test_guard_ring.py  Guard ring closure around the device
# ==================================================================
import klayout.db as db
import pytest

from pangem import layout as drawing
from pangem.primitives import guard_ring

from pangem import cells

from conftest import CASES
from drawn import region


@pytest.mark.parametrize("cell, root", [("nfet_min", "cells"), ("nfet_quad_unit", "cells"),
                                        ("nfet_large", "cells"), ("nfet_odd", CASES)])
def test_ring_is_one_closed_ring_around_the_device(cell, root):
    layout, top = cells.draw(cell, root)
    tap = region(layout, top, "tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1

    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert region(layout, top, "diff").inside(hole).count() == region(layout, top, "diff").count()
    assert (region(layout, top, "psdm") & region(layout, top, "tap")).area() == tap.area()


def test_ring_rejects_an_empty_hole():
    layout = drawing.new_layout()
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError, match="empty"):
        guard_ring.draw(layout, cell, (1.0, 1.0, 1.0, 2.0))


@pytest.mark.parametrize("width", [0.24, 0.245])
def test_ring_rejects_a_width_without_room_for_licon(width):
    layout = drawing.new_layout()
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError, match="cannot hold a licon"):
        guard_ring.draw(layout, cell, (0.0, 0.0, 2.0, 2.0), width=width)


def test_the_least_ring_width_is_drawn_closed():
    # licon.1 and twice licon.5a, 0.17 + 2 x 0.04 um
    layout = drawing.new_layout()
    cell = layout.create_cell("ring")
    guard_ring.draw(layout, cell, (0.0, 0.0, 2.0, 2.0), width=0.25)
    tap = region(layout, cell, "tap")
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    assert region(layout, cell, "licon").count() > 0


@pytest.mark.parametrize("hole, passes", [((0.0, 0.0, 30.0, 60.0), True), ((0.0, 0.0, 30.01, 60.0), False),
                                          ((0.0, 0.0, 60.0, 30.01), False)])
def test_the_hole_keeps_every_point_within_the_latch_up_distance(hole, passes):
    layout = drawing.new_layout()
    cell = layout.create_cell("ring")
    if passes:
        guard_ring.draw(layout, cell, hole)
    else:
        with pytest.raises(ValueError, match=r"more than 15.0 um from the tap \(LU.2\)"):
            guard_ring.draw(layout, cell, hole)
