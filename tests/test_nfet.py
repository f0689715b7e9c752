# ==================================================================
# test_nfet.py  nfet_01v8 unit cells against hand calculation
# ==================================================================
import pytest

from pangem import cells
from pangem.params import ParameterError

from conftest import CASES
from drawn import area, gates, net_of_label

# fingers x width x length x multiplier, and dummy gates, worked by hand
EXPECTED = [
    ("nfet_min",       "cells", 1 * 0.42 * 0.15 * 1, 0),
    ("nfet_quad_unit", "cells", 8 * 5.0 * 0.15 * 1, 2),
    ("nfet_large",     "cells", 24 * 5.0 * 0.18 * 2, 4),
    ("nfet_odd",       CASES,   3 * 1.0 * 0.3 * 3, 12),
]


@pytest.mark.parametrize("cell, root, gate_area, dummies", EXPECTED)
def test_drawn_gate_area_and_dummies(cell, root, gate_area, dummies):
    layout, top = cells.draw(cell, root)
    channels = gates(layout, top)
    driven = channels.interacting(net_of_label(layout, top, "g"))

    assert area(driven) == pytest.approx(gate_area, abs=1e-6)
    assert channels.count() - driven.count() == dummies


def test_unit_gate_area_matches_drawing():
    unit = cells.nfet_unit("nfet_large")
    assert unit.gate_area == pytest.approx(43.2)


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


def test_least_sizes_draw():
    layout, top = cells.draw("nfet_min")
    assert area(gates(layout, top)) == pytest.approx(0.42 * 0.15)
