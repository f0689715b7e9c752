# ==================================================================
# test_guard_ring.py  Guard ring closure around the device
# ==================================================================
import klayout.db as db
import pytest

from pangem import layout as drawing
from pangem.primitives import guard_ring

from conftest import CASES
from drawn import region
from pangem import cells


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


def test_ring_rejects_a_width_without_room_for_licon():
    layout = drawing.new_layout()
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError, match="cannot hold a licon"):
        guard_ring.draw(layout, cell, (0.0, 0.0, 2.0, 2.0), width=0.24)
