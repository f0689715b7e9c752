# ==================================================================
# test_nfet.py  nfet_01v8 unit cells against hand calculation
# ==================================================================
import re

import klayout.db as db
import pytest

from pangem import cells, layout as drawing
from pangem.primitives import nfet
from pangem.params import ParameterError

from conftest import CASES
from drawn import area, gates, net_of_label, region

# fingers x width x length x multiplier, and dummy gates, worked by hand
EXPECTED = [
    ("nfet_min",       "cells", 1 * 0.42 * 0.15 * 1, 0),
    ("nfet_quad_unit", "cells", 8 * 5.0 * 0.15 * 1, 2),
    ("nfet_large",     "cells", 24 * 5.0 * 0.18 * 2, 4),
    ("replica",        "cells", 1 * 5.0 * 0.15 * 1, 0),
    ("nfet_odd",       CASES,   3 * 1.0 * 0.3 * 3, 12),
]


@pytest.mark.parametrize("cell, root, gate_area, dummies", EXPECTED)
def test_drawn_gate_area_and_dummies(cell, root, gate_area, dummies):
    layout, top = cells.draw(cell, root)
    channels = gates(layout, top)
    driven = channels.interacting(net_of_label(layout, top, "g"))

    assert area(driven) == pytest.approx(gate_area, abs=1e-6)
    assert cells.nfet_unit(cell, root).gate_area == pytest.approx(area(driven), abs=1e-6)
    assert channels.count() - driven.count() == dummies


@pytest.mark.parametrize("cell, root", [("nfet_gate_both", CASES), ("nfet_gate_one", CASES),
                                        ("nfet_gate_rows", CASES), ("nfet_quad_unit", "cells"),
                                        ("nfet_large", "cells")])
def test_every_gate_contact_reaches_the_pad_without_the_fingers(cell, root):
    layout, top = cells.draw(cell, root)
    unit = cells.nfet_unit(cell, root)
    contacts = region(layout, top, "licon") & net_of_label(layout, top, "g")

    # li1 that the gate's met1 reaches through mcon, the poly left out
    point = next(shape.text.trans.disp for shape in top.shapes(drawing.layer_index(layout, "met1_label")).each()
                 if shape.is_text() and shape.text.string == "g")
    seed = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    metal = region(layout, top, "met1").interacting(seed)
    local = region(layout, top, "li").interacting(region(layout, top, "mcon") & metal)
    # rows that share a source bus share one lower bar
    lower = unit.multiplier // 2 + 1 if unit.gate_contacts == "both" else 0

    assert contacts.count() == unit.fingers * (unit.multiplier + lower)
    assert (contacts - local).is_empty()


def test_every_nfet_cell_of_the_library_is_worked_by_hand():
    nfets = [cell for cell in cells.library() if cells.primitive(cell)[1]["primitive"] == "nfet"]
    assert sorted(nfets) == sorted(cell for cell, root, _, _ in EXPECTED if root == "cells")


@pytest.mark.parametrize("cell, message", [
    ("nfet_narrow", "below the kit's least transistor width 0.42 um (difftap.2)"),
    ("nfet_short", "below the kit's least gate length 0.15 um (poly.1a)"),
    ("nfet_no_fingers", "fingers must be at least 1, not 0"),
    ("nfet_garbled", "garbled parameter file"),
    ("nfet_no_params", "parameter file is missing"),
    ("nfet_nokit", "kit 'nokit' is not supported"),
    ("nfet_missing_length", "missing parameter length"),
])
def test_bad_parameters_fail_clearly(cell, message):
    with pytest.raises(ParameterError, match=message.replace("(", r"\(").replace(")", r"\)")):
        cells.draw(cell, CASES)


# ------------------------------------------------------------------
# Each limit, just inside and just past
# ------------------------------------------------------------------

GOOD = {"width": 1.0, "length": 0.15, "fingers": 2}


@pytest.mark.parametrize("changes, message", [
    ({"length": 0.152}, "length 0.152 um is off the 0.005 um grid"),
    ({"length": "0.15"}, "length must be a number in um, not '0.15'"),
    ({"length": float("nan")}, "length must be a number in um"),
    ({"fingers": 2.5}, "fingers must be a whole number, not 2.5"),
    ({"fingers": True}, "fingers must be a whole number, not True"),
    ({"multiplier": 0}, "multiplier must be at least 1, not 0"),
    ({"dummies": -1}, "dummies must be at least 0, not -1"),
    ({"dummies": 9}, "dummies must be at most 8, not 9"),
    ({"multiplier": 33}, "multiplier must be at most 32, not 33"),
    ({"fingers": 2001}, "fingers must be at most 2000, not 2001"),
    ({"fingers": 1000, "multiplier": 2, "dummies": 1}, "2004 gates is above the largest cell of 2000 gates"),
    ({"gate_contacts": "top"}, "gate_contacts must be one of ('one', 'both'), not 'top'"),
    ({"bus_width": 0.315}, "bus_width 0.315 um cannot hold a via"),
    ({"bus_width": 0.765}, "bus_width 0.765 um runs into the stripe ends"),
    ({"width": 100.005}, "width 100.005 um is above the largest finger width 100.0 um"),
    ({"length": 20.005}, "length 20.005 um is above the largest gate length 20.0 um"),
])
def test_a_value_just_past_its_limit_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        nfet.NfetUnit(**(GOOD | changes))


@pytest.mark.parametrize("changes", [{"bus_width": 0.32}, {"bus_width": 0.76}, {"width": 100.0},
                                     {"length": 20.0}, {"fingers": 2000}, {"dummies": 8},
                                     {"fingers": 998, "multiplier": 2, "dummies": 1},
                                     {"multiplier": 32}, {"gate_contacts": "one"}])
def test_a_value_at_its_limit_is_drawn(changes):
    unit = nfet.NfetUnit(**(GOOD | changes))
    layout = drawing.new_layout()
    top, _, _ = nfet.draw(layout, unit, "unit")
    assert area(gates(layout, top)) == pytest.approx(
        unit.gate_area + 2 * unit.dummies * unit.multiplier * unit.width * unit.length, abs=1e-6)


def test_least_sizes_draw():
    layout, top = cells.draw("nfet_min")
    assert area(gates(layout, top)) == pytest.approx(0.42 * 0.15)
