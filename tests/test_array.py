# ==================================================================
# test_array.py  Matched arrays against hand calculation
# ==================================================================
import re

import pytest

from pangem import cells, checker, layout as drawing
from pangem.params import ParameterError
from pangem.primitives import array

from conftest import CASES
from drawn import region
from test_checker import _saved

# fingers x width x length of each device, worked by hand
EXPECTED = [
    ("gm_pair",     {"A": 60 * 5.1 * 0.3, "B": 60 * 5.1 * 0.3}),
    ("lo_quad",     {letter: 16 * 5.0 * 0.15 for letter in "ABCD"}),
    ("bias_mirror", {"A": 2 * 1.0 * 0.3, "B": 60 * 1.0 * 0.3}),
    ("small_pair",  {"A": 4 * 1.0 * 0.15, "B": 4 * 1.0 * 0.15}),
]


@pytest.mark.parametrize("cell, areas", EXPECTED)
def test_drawn_gate_area_of_each_device(cell, areas, tmp_path):
    built, _ = cells.primitive(cell)
    layout, _ = cells.draw(cell)
    channels = checker.extract(_saved(layout, cell, tmp_path), cell, built.bulk)
    for letter, area in areas.items():
        drawn = sum(channel.area for channel in checker.members_of(channels, built.devices, {letter}))
        assert drawn == pytest.approx(area, abs=1e-6)
        assert built.gate_area(letter) == pytest.approx(area)


def test_the_mirror_ratio_is_thirty_units():
    built, _ = cells.primitive("bias_mirror")
    assert built.units("B") == 30 * built.units("A")


def test_the_transconductor_has_at_least_sixty_square_microns_a_side():
    built, _ = cells.primitive("gm_pair")
    assert min(built.gate_area("A"), built.gate_area("B")) >= 60.0 - 1e-9


@pytest.mark.parametrize("cell, message", [
    ("array_shared_strip", "puts units A and B on one strip without a shared source net"),
    ("array_odd_unit", "unit_fingers must be an even number"),
    ("array_diode", "net g is both a gate and a source or drain"),
])
def test_bad_arrays_fail_clearly(cell, message):
    with pytest.raises(ParameterError, match=message):
        cells.draw(cell, CASES)


def test_every_array_cell_of_the_library_is_worked_by_hand():
    arrays = [cell for cell in cells.library() if cells.primitive(cell)[1]["primitive"] == "array"]
    assert sorted(arrays) == sorted(cell for cell, _ in EXPECTED)


# ------------------------------------------------------------------
# Each limit, just inside and just past
# ------------------------------------------------------------------

PAIR = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
GOOD = {"width": 1.0, "length": 0.15, "unit_fingers": 2, "rows": ["ABBA"], "devices": PAIR,
        "matched": [["A", "B"]], "rf": []}


@pytest.mark.parametrize("changes, message", [
    ({"unit_fingers": 0}, "unit_fingers must be at least 2, not 0"),
    ({"unit_fingers": 3}, "unit_fingers must be an even number of at least 2, not 3"),
    ({"unit_fingers": 66}, "unit_fingers must be at most 64, not 66"),
    ({"unit_fingers": 2.0}, "unit_fingers must be a whole number, not 2.0"),
    ({"dummies": 0}, "dummies must be at least 1, not 0"),
    ({"dummies": 9}, "dummies must be at most 8, not 9"),
    ({"track_width": 0.315}, "track_width 0.315 um cannot hold a via"),
    ({"track_width": 5.005}, "track_width 5.005 um is above the widest track 5.0 um"),
    ({"track_width": 0.4001}, "track_width 0.4001 um is off the 0.005 um grid"),
    ({"rows": ["AB"] * 33}, "33 rows is above the largest array of 32 rows"),
    ({"rows": ["AB" * 500]}, "2002 gates is above the largest cell of 2000 gates"),
    ({"rows": ["ABBA", 7]}, "rows must be a list of pattern strings"),
    ({"rows": []}, "rows must be a list of pattern strings"),
    ({"devices": []}, "devices must map capital letters to (drain, gate, source)"),
    ({"devices": {"a": ("da", "ga", "s")}}, "device name 'a' must be one capital letter"),
    ({"devices": PAIR | {"B": ("da", "ga", "s")}}, "devices A and B have the same nets"),
    ({"matched": "AB"}, "matched must be a list of groups, not 'AB'"),
    ({"matched": [["A+B", "B"]]}, "matched group ['A+B', 'B'] names a device twice"),
    ({"matched": [["A"]]}, "matched group ['A'] needs two members at least"),
    ({"rf": ["A", "A"]}, "rf names a device twice in ['A', 'A']"),
    ({"rf": "A"}, "rf must be a list of device letters, not 'A'"),
])
def test_a_value_just_past_its_limit_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        array.MatchedArray(**(GOOD | changes))


@pytest.mark.parametrize("changes", [{"unit_fingers": 2}, {"unit_fingers": 64}, {"dummies": 1},
                                     {"dummies": 8}, {"track_width": 0.32}, {"track_width": 5.0},
                                     {"rows": ["AB"] * 32}, {"rows": ["AB" * 499 + "A"]}])
def test_a_value_at_its_limit_is_drawn(changes):
    built = array.MatchedArray(**(GOOD | changes))
    layout = drawing.new_layout()
    top, _, _ = array.draw(layout, built, "array")
    drawn = sum(len(row.replace(" ", "")) * built.unit_fingers + 2 * built.dummies for row in built.rows)
    assert (region(layout, top, "poly") & region(layout, top, "diff")).count() == drawn


@pytest.mark.parametrize("rows", [["ABBA", "AB"], ["AB", "ABBA"]])
def test_the_widest_row_sets_the_axis_in_either_order(rows):
    # ABBA has ten gates and AB six, so the narrow row sits two pitches in from each end.
    built = array.MatchedArray(**(GOOD | {"rows": rows, "matched": []}))
    layout = drawing.new_layout()
    top, _, _ = array.draw(layout, built, "array")
    islands = sorted(region(layout, top, "diff").each(), key=lambda shape: shape.bbox().width())
    narrow, wide = (shape.bbox() for shape in islands)
    assert wide.width() - narrow.width() == round(4 * built.pitch / 0.001)
    assert narrow.center().x == wide.center().x
    assert region(layout, top, "diff").bbox().width() == wide.width()
