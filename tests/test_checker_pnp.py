# ==================================================================
# test_checker_pnp.py  Layout invariants on pnp_05v5 unit arrays
# ==================================================================
import dataclasses

import klayout.db as db
import pytest

from pangem import cells, checker, layout as drawing
from pangem.checker import INVARIANTS, CheckError, Declared, Emitter
from pangem.layout import layer_index

from conftest import CASES

LIMITS = {"centroid_um": 0.005, "gate_ohm": 20.0}
PNPS = ["pnp_unit", "pnp_octet", "pnp_octet_large"]
UNIT_LAYERS = ("diff", "psdm", "pnpid", "licon", "li", "mcon", "met1", "via")
DEVICES = {"A": "ea", "B": "eb", "C": "ec"}
CENTRE = 12              # of the 5 x 5 grid of a one to eight array, counted from the bottom row and the left


# ------------------------------------------------------------------
# Helpers on drawn cells
# ------------------------------------------------------------------

def _saved(layout, cell, folder):
    path = folder / f"{cell}.gds"
    drawing.write_gds(layout, path)
    return path


def _lines(cell, folder, limit=LIMITS, root=cells.CELLS):
    lines = checker.check_cell(cell, folder, limit, root)
    assert [name for _, name, _, _ in lines] == list(INVARIANTS), lines
    return {name: (passed, text) for _, name, passed, text in lines}


def _check(layout, cell, folder, root=cells.CELLS):
    _saved(layout, cell, folder)
    return _lines(cell, folder, root=root)


def _shapes(layout, top, name):
    return list(top.shapes(layer_index(layout, name)).each())


def _emitters(layout, top):
    """Emitter boxes from the bottom row and the left."""
    return sorted((shape.bbox() for shape in _shapes(layout, top, "diff")), key=lambda box: (box.bottom, box.left))


def _unit(layout, top, index):
    """The box that holds every shape of one unit, its pnpid marker and its met1 pad up to its track."""
    emitter = _emitters(layout, top)[index]
    box = db.Box(emitter)
    for name in ("pnpid", "met1"):
        box += next(shape.bbox() for shape in _shapes(layout, top, name) if emitter.inside(shape.bbox()))
    return box


def _shift(layout, top, names, inside, dx, dy=0):
    moved = 0
    for name in names:
        for shape in _shapes(layout, top, name):
            if shape.bbox().inside(inside):
                shape.transform(db.Trans(dx, dy))
                moved += 1
    assert moved, f"nothing of {names} inside {inside}"


def _remove(layout, top, names, inside):
    removed = 0
    for name in names:
        shapes = top.shapes(layer_index(layout, name))
        for shape in [shape for shape in shapes.each() if shape.bbox().inside(inside)]:
            shapes.erase(shape)
            removed += 1
    assert removed, f"nothing of {names} inside {inside}"


def _all_fail(lines, message):
    return all(not passed and text.startswith("cannot be evaluated: ") and message in text
               for passed, text in lines.values())


def emitter(letter, x, y, row, column, area=0.4624):
    """A synthetic emitter, '.' a dummy on the base b."""
    net = "b" if letter == "." else DEVICES[letter]
    return Emitter(x, y, area, net, row, column, letter == ".")


def grid(*rows, pitch=2.18, height=3.54):
    """Synthetic emitters of a pattern given from the bottom row, a space where no unit is."""
    return [emitter(letter, column * pitch, row * height, row, column)
            for row, pattern in enumerate(rows) for column, letter in enumerate(pattern) if letter != " "]


def group(*members):
    return [[frozenset(member) for member in members]]


# ------------------------------------------------------------------
# Declarations
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell, root, matched, dummies", [
    ("pnp_unit",          cells.CELLS, [],                  False),
    ("pnp_octet",         cells.CELLS, group("A", "B"),     True),
    ("pnp_check_ringed",  CASES,       [],                  True),
    ("pnp_check_open",    CASES,       [],                  False),
])
def test_pnp_declarations(cell, root, matched, dummies):
    found = checker.declared(cell, root)
    assert (found.kind, found.base, found.bulk, found.matched, found.dummies) == ("pnp", "b", "vss", matched,
                                                                                   dummies)
    assert (found.rf, found.gate_resistance) == ([], [])


def test_a_matched_pnp_file_that_asks_for_no_dummies_gives_one_error_line(tmp_path):
    lines = checker.check_cell("pnp_check_unringed", tmp_path, LIMITS, CASES)
    assert len(lines) == 1, lines
    assert lines[0][1:3] == ("parameters", False)
    assert "must be ringed by dummies" in lines[0][3]


# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell", PNPS)
def test_every_pnp_cell_holds_every_invariant(cell, tmp_path):
    cells.write_gds(cell, tmp_path / f"{cell}.gds")
    lines = _lines(cell, tmp_path, checker.limits("spec/invariants.toml"))
    assert lines == {
        "centroid":        (True, "no matched group declared" if cell == "pnp_unit"
                                  else "worst A | B 0.0 nm (limit 5.0 nm)"),
        "dummies":         (True, "no dummy asked for by the parameter file" if cell == "pnp_unit"
                                  else "16 dummies ring the 9 units"),
        "guard_ring":      (True, "no RF device declared"),
        "gate_resistance": (True, "no device declared"),
    }


@pytest.mark.parametrize("cell, side", [("pnp_octet", 0.68), ("pnp_octet_large", 3.40)])
def test_extracted_emitters_of_an_octet(cell, side, tmp_path):
    cells.write_gds(cell, tmp_path / f"{cell}.gds")
    units = checker.extract_pnps(tmp_path / f"{cell}.gds", cell, "b")
    assert sorted((unit.row, unit.column) for unit in units) == [(row, column) for row in range(5)
                                                                 for column in range(5)]
    assert [unit.area for unit in units] == pytest.approx([side * side] * 25)
    nets = {(unit.row, unit.column): unit.net for unit in units}
    assert nets[(2, 2)] == "ea"
    assert sorted(nets.values()) == ["b"] * 16 + ["ea"] + ["eb"] * 8
    assert all(unit.dummy == (unit.net == "b") for unit in units)
    assert all(nets[position] == "b" for position in nets if 0 in position or 4 in position)


def test_extracted_emitters_of_a_single_unit(tmp_path):
    cells.write_gds("pnp_unit", tmp_path / "pnp_unit.gds")
    assert checker.extract_pnps(tmp_path / "pnp_unit.gds", "pnp_unit", "b") == [
        Emitter(0.34, 0.34, pytest.approx(0.4624), "e", 0, 0, False)]


# ------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------

@pytest.mark.parametrize("dx, dy, passes, spread", [
    (4,  0,  True,  "4.0"),
    (5,  0,  True,  "5.0"),
    (6,  0,  False, "6.0"),
    (10, 0,  False, "10.0"),
    (0,  -10, False, "10.0"),
])
@pytest.mark.parametrize("cell", ["pnp_octet", "pnp_octet_large"])
def test_a_moved_centre_unit_against_the_tolerance(cell, dx, dy, passes, spread, tmp_path):
    # The whole A unit moves (diff, psdm, pnpid, licon, li, mcon, its met1 pad and the vias on it), the met2
    # tracks stay. A is one unit on the centroid of the eight B units, so its centroid moves by the whole step.
    layout, top = cells.draw(cell)
    _shift(layout, top, UNIT_LAYERS, _unit(layout, top, CENTRE), dx, dy)
    lines = _check(layout, cell, tmp_path)
    assert lines["centroid"] == (passes, f"worst A | B {spread} nm (limit 5.0 nm)")
    assert lines["dummies"] == (True, "16 dummies ring the 9 units")


@pytest.mark.parametrize("dx, passes, spread", [(4, True, "4.0"), (10, False, "10.0")])
def test_a_moved_centre_diffusion_only_is_seen_alike(dx, passes, spread, tmp_path):
    # The diff alone stays under its psdm, pnpid and li, so the emitter keeps its area and its contacts.
    layout, top = cells.draw("pnp_octet")
    _shift(layout, top, ["diff"], _emitters(layout, top)[CENTRE], dx)
    assert _check(layout, "pnp_octet", tmp_path)["centroid"] == (passes, f"worst A | B {spread} nm (limit 5.0 nm)")


MOVES = {"B further": ({6: 40, 7: 24}, "A | B 10.0"), "C further": ({6: 24, 7: 40}, "A | C 10.0")}


@pytest.mark.parametrize("groups", ["as declared", "reversed"])
@pytest.mark.parametrize("move", MOVES)
def test_the_worse_of_two_drawn_groups_in_either_order(move, groups, tmp_path):
    # Units 6 and 7 are a B and a C of the core's bottom row. Each member has four units, so its centroid
    # moves by a quarter of the step.
    layout, top = cells.draw("pnp_check_groups", CASES)
    shifts, name = MOVES[move]
    boxes = {index: _unit(layout, top, index) for index in shifts}
    for index, dx in shifts.items():
        _shift(layout, top, UNIT_LAYERS, boxes[index], dx)
    path = _saved(layout, "pnp_check_groups", tmp_path)
    found = checker.declared("pnp_check_groups", CASES)
    if groups == "reversed":
        found = dataclasses.replace(found, matched=found.matched[::-1])
    units = checker.extract_pnps(path, "pnp_check_groups", found.base)
    assert checker.check_centroid(units, found, 0.005) == (False, f"worst {name} nm (limit 5.0 nm)")
    passed, text = checker.check_dummies(units, found)
    assert passed is True, text


@pytest.mark.parametrize("groups", [[("A", "B"), ("A", "C")], [("A", "C"), ("A", "B")]],
                         ids=["worst first", "worst last"])
def test_the_worse_of_two_synthetic_groups_in_either_order(groups):
    units = [emitter("A", 0.0, 0.0, 0, 0), emitter("B", 0.009, 0.0, 0, 1), emitter("C", 0.0, 0.002, 0, 2)]
    found = Declared(DEVICES, [[frozenset(member) for member in pair] for pair in groups], [], "vss", True,
                     kind="pnp", base="b")
    assert checker.check_centroid(units, found, 0.005) == (False, "worst A | B 9.0 nm (limit 5.0 nm)")


def test_the_centroid_of_emitters_is_weighted_by_area():
    units = [emitter("A", 0.0, 0.0, 0, 0, area=3.0), emitter("A", 1.0, 0.0, 0, 1, area=1.0),
             emitter("B", 0.25, 0.0, 0, 2)]
    found = Declared(DEVICES, group("A", "B"), [], "vss", True, kind="pnp", base="b")
    assert checker.check_centroid(units, found, 0.005) == (True, "worst A | B 0.0 nm (limit 5.0 nm)")


def test_a_member_with_no_unit_cannot_be_evaluated():
    found = Declared(DEVICES, group("A", "C"), [], "vss", True, kind="pnp", base="b")
    with pytest.raises(CheckError, match="no unit of C on ec found in the layout"):
        checker.check_centroid(grid("...", ".A.", "..."), found, 0.005)


# ------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------

@pytest.mark.parametrize("index, first", [
    (2,  "row 0, column 2 (4.700, 0.340)"),
    (0,  "row 0, column 0 (0.340, 0.340)"),
    (24, "row 4, column 4 (9.060, 14.500)"),
    (14, "row 2, column 4 (9.060, 7.420)"),
], ids=["bottom edge", "lower left corner", "upper right corner", "right edge"])
def test_a_missing_dummy_unit_fails(index, first, tmp_path):
    # Every shape of the unit goes, its met2 track stays.
    layout, top = cells.draw("pnp_octet")
    _remove(layout, top, UNIT_LAYERS, _unit(layout, top, index))
    lines = _check(layout, "pnp_octet", tmp_path)
    assert lines["dummies"] == (False, f"1 of 25 grid positions fail, the first at {first}, which holds no emitter")
    assert lines["centroid"] == (True, "worst A | B 0.0 nm (limit 5.0 nm)")


def test_a_missing_core_unit_fails(tmp_path):
    layout, top = cells.draw("pnp_octet")
    _remove(layout, top, UNIT_LAYERS, _unit(layout, top, 6))
    assert _check(layout, "pnp_octet", tmp_path)["dummies"] == (
        False, "1 of 25 grid positions fail, the first at row 1, column 1 (2.520, 3.880), which holds no emitter")


def test_a_missing_column_of_dummies_fails(tmp_path):
    # The grid loses its left column, so the core's B units stand on its edge.
    layout, top = cells.draw("pnp_octet")
    for box in [_unit(layout, top, index) for index in (0, 5, 10, 15, 20)]:
        _remove(layout, top, UNIT_LAYERS, box)
    assert _check(layout, "pnp_octet", tmp_path)["dummies"] == (
        False, "3 of 20 grid positions fail, the first at row 1, column 0 (2.520, 3.880), which holds an edge "
               "emitter on eb, not on the base b")


def _reconnected(layout, top, unit):
    # The pad's vias to the base track go, and the pad reaches up to the eb track above it with one via.
    _remove(layout, top, ["via"], unit)
    top.shapes(layer_index(layout, "met1")).insert(db.Box(unit.left + 500, unit.top, unit.right - 500, unit.top + 780))
    drawing.rect(layout, top, "via", 0.265, 5.575, 0.415, 5.725)


def _relabelled(layout, top, unit):
    # The pad's vias to the base track go, and a label eb goes on the pad.
    _remove(layout, top, ["via"], unit)
    drawing.label(layout, top, "met1_label", "eb", 0.34, 0.34 + 3.54)


@pytest.mark.parametrize("change", [_reconnected, _relabelled], ids=["reconnected", "relabelled"])
def test_a_dummy_on_a_core_net_fails(change, tmp_path):
    # Unit 5 is the dummy at the left end of the core's bottom row.
    layout, top = cells.draw("pnp_octet")
    change(layout, top, _unit(layout, top, 5))
    lines = _check(layout, "pnp_octet", tmp_path)
    assert lines["dummies"] == (False, "1 of 25 grid positions fail, the first at row 1, column 0 (0.340, 3.880), "
                                       "which holds an edge emitter on eb, not on the base b")
    assert lines["centroid"][0] is False


def test_a_core_label_on_a_dummy_shorts_the_whole_ring(tmp_path):
    # The dummy stays on the base, so the base net carries both labels.
    layout, top = cells.draw("pnp_octet")
    drawing.label(layout, top, "met1_label", "eb", 0.34, 0.34 + 3.54)
    assert _check(layout, "pnp_octet", tmp_path)["dummies"] == (
        False, "16 of 25 grid positions fail, the first at row 0, column 0 (0.340, 0.340), which holds an edge "
               "emitter on b,eb, not on the base b")


def test_a_matched_pnp_array_laid_out_without_dummies_fails(tmp_path):
    layout, top = cells.draw("pnp_check_open", CASES)
    top.name = "pnp_check_matched"
    lines = _check(layout, "pnp_check_matched", tmp_path, CASES)
    assert lines["dummies"] == (False, "8 of 9 grid positions fail, the first at row 0, column 0 (0.340, 0.340), "
                                       "which holds an edge emitter on eb, not on the base b")
    assert lines["centroid"] == (True, "worst A | B 0.0 nm (limit 5.0 nm)")


def test_an_unmatched_pnp_array_that_asks_for_dummies_is_held_to_them(tmp_path):
    cells.write_gds("pnp_check_ringed", tmp_path / "pnp_check_ringed.gds", CASES)
    assert _lines("pnp_check_ringed", tmp_path, root=CASES)["dummies"] == (True, "10 dummies ring the 2 units")


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_the_first_fault_of_the_ring_in_either_order(order):
    units = grid(".A.", ". .", "...")
    positions, faults = checker.open_ring(units[::-1] if order == "reversed" else units)
    assert positions == 9
    assert [(row, column, unit.net if unit else None) for row, column, _, _, unit in faults] == [
        (0, 1, "ea"), (1, 1, None)]


@pytest.mark.parametrize("units, passes, text", [
    (grid("....", ".AB.", "...."),   True,  "10 dummies ring the 2 units"),
    (grid("...", ".A.", "..."),      True,  "8 dummies ring the 1 unit"),
    (grid(".....", ".....", "..AB.", ".....", "....."), True, "23 dummies ring the 2 units"),
    (grid("...", ".A", "..."),       False, "1 of 9 grid positions fail, the first at row 1, column 2 (4.360, 3.540), "
                                            "which holds no emitter"),
    (grid("...", ".AB", "..."),      False, "1 of 9 grid positions fail, the first at row 1, column 2 (4.360, 3.540), "
                                            "which holds an edge emitter on eb, not on the base b"),
    (grid(".C.", ".A.", "..."),      False, "1 of 9 grid positions fail, the first at row 0, column 1 (2.180, 0.000), "
                                            "which holds an edge emitter on ec, not on the base b"),
], ids=["two", "one", "two rings", "missing end", "core at the end", "core at the bottom"])
def test_synthetic_rings(units, passes, text):
    found = Declared(DEVICES, [], [], "vss", True, kind="pnp", base="b")
    assert checker.check_dummies(units, found) == (passes, text)


# ------------------------------------------------------------------
# Layouts that cannot be evaluated
# ------------------------------------------------------------------

def test_a_missing_pnp_layout_fails(tmp_path):
    assert _all_fail(_lines("pnp_octet", tmp_path), "layout is missing")


def _garbage(path):
    path.write_bytes(bytes(range(256)) * 4)


def _empty(path):
    path.write_bytes(b"")


def _truncated(path):
    cells.write_gds("pnp_octet", path)
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])


@pytest.mark.parametrize("spoil", [_garbage, _empty, _truncated], ids=["garbage", "empty", "truncated"])
def test_an_unreadable_pnp_layout_fails(spoil, tmp_path):
    spoil(tmp_path / "pnp_octet.gds")
    assert _all_fail(_lines("pnp_octet", tmp_path), "unreadable layout")


def test_a_pnp_layout_without_the_cell_fails(tmp_path):
    layout, top = cells.draw("pnp_octet")
    top.name = "other"
    assert _all_fail(_check(layout, "pnp_octet", tmp_path), "no cell named pnp_octet")


@pytest.mark.parametrize("layer", ["diff", "psdm", "nwell"])
def test_a_pnp_cell_with_no_emitter_fails(layer, tmp_path):
    layout, top = cells.draw("pnp_octet")
    if layer == "psdm":
        # The collector ring keeps its implant, and only the emitters lose theirs.
        _remove(layout, top, ["psdm"], db.Box(-1000, -1000, 11000, 16000))
    else:
        layout.clear_layer(layer_index(layout, layer))
    assert _all_fail(_check(layout, "pnp_octet", tmp_path), "no pnp emitter found in pnp_octet")


def test_an_emitter_with_no_contact_fails(tmp_path):
    layout, top = cells.draw("pnp_octet")
    _remove(layout, top, ["licon"], _emitters(layout, top)[CENTRE])
    assert _all_fail(_check(layout, "pnp_octet", tmp_path), "emitter at (4.700, 7.420) has no contact")


def test_an_emitter_cut_from_every_label_fails(tmp_path):
    # The vias of a dummy's pad go, so that its emitter floats.
    layout, top = cells.draw("pnp_octet")
    _remove(layout, top, ["via"], _unit(layout, top, 2))
    assert _all_fail(_check(layout, "pnp_octet", tmp_path), "emitter at (4.700, 0.340) reaches no labelled net")


def test_an_emitter_without_its_marker_fails(tmp_path):
    layout, top = cells.draw("pnp_octet")
    _remove(layout, top, ["pnpid"], _unit(layout, top, CENTRE))
    assert _all_fail(_check(layout, "pnp_octet", tmp_path),
                     "p diffusion at (4.700, 7.420) in the n-well has no pnpid marker around it")


def test_an_emitter_that_is_no_rectangle_fails(tmp_path):
    # An L of diffusion joins the centre emitter, inside its implant and marker.
    layout, top = cells.draw("pnp_octet")
    drawing.rect(layout, top, "diff", 4.36, 7.76, 4.56, 7.86)
    assert _all_fail(_check(layout, "pnp_octet", tmp_path), "emitter at (4.700, 7.470) is not a rectangle")
