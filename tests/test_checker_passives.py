# ==================================================================
# test_checker_passives.py  Layout invariants on resistor and MiM arrays
# ==================================================================
import dataclasses
import math

import klayout.db as db
import pytest

from pangem import cells, checker, layout as drawing, tech
from pangem.checker import INVARIANTS, Body, CheckError, Declared, Plate
from pangem.layout import layer_index

from conftest import CASES

LIMITS = {"centroid_um": 0.005, "gate_ohm": 20.0}
RESISTORS = ["load_pair", "degen_array", "bias_pair", "sense_pair", "res_small", "res_large"]
CAPACITORS = ["couple_pair", "decouple_cap", "cap_small", "cap_large"]
UNIT_LAYERS = ("poly", "polyres", "licon", "li", "mcon", "met1", "via")
LABELS = ("li_label", "met1_label", "met2_label", "met3_label", "met4_label")
RESISTOR_DEVICES = {"A": ("pa", "m"), "B": ("pb", "m"), "C": ("pc", "n"), "D": ("pd", "n")}
CAPACITOR_DEVICES = {"A": ("ta", "ba"), "B": ("tb", "bb"), "C": ("tc", "bc"), "D": ("td", "bd")}


def body(letter, x, y=1.0, row=0, area=0.7):
    """A synthetic resistor body of a two-net device, '.' a dummy on vss."""
    if letter == ".":
        return Body(x, y, area, frozenset({"vss"}), row, True)
    return Body(x, y, area, frozenset(RESISTOR_DEVICES[letter]), row)


def plate(letter, x, y=2.5, area=25.0):
    return Plate(x, y, area, *CAPACITOR_DEVICES[letter])


def group(*members):
    return [[frozenset(member) for member in members]]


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


def _check(layout, cell, folder, root=cells.CELLS, limit=LIMITS):
    _saved(layout, cell, folder)
    return _lines(cell, folder, limit, root)


def _boxes(layout, top, *names):
    """Merged shapes of the named layers ANDed together, as boxes from the bottom row and the left."""
    region = db.Region(top.shapes(layer_index(layout, names[0])))
    for name in names[1:]:
        region &= db.Region(top.shapes(layer_index(layout, name)))
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.bottom, box.left))


def _column(box):
    """Everything above and below a unit, for cells of one row."""
    return db.Box(box.left, -10 ** 9, box.right, 10 ** 9)


def _strip(box):
    """The poly strip of a resistor unit, its heads included."""
    head = drawing.to_dbu(tech.RES_HEAD)
    return db.Box(box.left, box.bottom - head, box.right, box.top + head)


def _shift(layout, top, names, inside, dx):
    """Move by dx nm every shape of the named layers that lies inside a box."""
    moved = 0
    for name in names:
        for shape in list(top.shapes(layer_index(layout, name)).each()):
            if shape.bbox().inside(inside):
                shape.transform(db.Trans(dx, 0))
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


def _relabel(layout, top, old, new):
    texts = [shape for name in LABELS for shape in top.shapes(layer_index(layout, name)).each()
             if shape.is_text() and shape.text_string == old]
    assert len(texts) == 1, f"label {old}: {len(texts)} found"
    texts[0].text_string = new


# ------------------------------------------------------------------
# Declarations
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell, kind, dummies", [
    ("res_small",        "resistor",  True),
    ("load_pair",        "resistor",  True),
    ("passive_res_open", "resistor",  False),
    ("cap_small",        "capacitor", False),
    ("decouple_cap",     "capacitor", False),
])
def test_passive_declarations_carry_no_rf_device(cell, kind, dummies):
    root = CASES if cell.startswith("passive_") else cells.CELLS
    found = checker.declared(cell, root)
    assert (found.kind, found.dummies, found.rf, found.gate_resistance) == (kind, dummies, [], [])


def test_a_matched_resistor_file_that_asks_for_no_dummies_gives_one_error_line(tmp_path):
    lines = checker.check_cell("passive_res_no_dummies", tmp_path, LIMITS, CASES)
    assert len(lines) == 1, lines
    assert lines[0][1:3] == ("parameters", False)
    assert "must close its rows with dummies" in lines[0][3]


# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell", RESISTORS + CAPACITORS)
def test_every_new_cell_holds_every_invariant(cell, tmp_path):
    cells.write_gds(cell, tmp_path / f"{cell}.gds")
    lines = _lines(cell, tmp_path, checker.limits("spec/invariants.toml"))
    assert {name: passed for name, (passed, _) in lines.items()} == dict.fromkeys(INVARIANTS, True), lines
    assert lines["guard_ring"][1] == "no RF device declared"
    assert lines["gate_resistance"][1] == "no device declared"
    if cell in CAPACITORS:
        assert lines["dummies"][1] == "capacitor arrays take no dummies"
    else:
        assert lines["dummies"][1].endswith("resistor rows closed by dummies")


def test_extracted_units_of_a_small_resistor_pair(tmp_path):
    # res_small: width 0.35, space 0.50, length 2.0 um, one dummy at each end of .ABBA.
    cells.write_gds("res_small", tmp_path / "res_small.gds")
    units = checker.extract_resistors(tmp_path / "res_small.gds", "res_small", "vss")
    assert [(round(unit.x, 3), round(unit.y, 3), round(unit.area, 3), unit.row, unit.dummy) for unit in units] == [
        (round(0.175 + index * 0.85, 3), 1.0, 0.7, 0, index in (0, 5)) for index in range(6)]
    assert [sorted(unit.ends) for unit in units] == [["vss"], ["m", "pa"], ["m", "pb"], ["m", "pb"], ["m", "pa"],
                                                     ["vss"]]


def test_extracted_links_of_a_resistor_chain(tmp_path):
    cells.write_gds("res_large", tmp_path / "res_large.gds")
    units = checker.extract_resistors(tmp_path / "res_large.gds", "res_large", "vss")
    links = sorted(tuple(sorted(unit.ends)) for unit in units if not unit.dummy)
    assert links == [("a1", "a2"), ("a1", "pa"), ("a2", "a3"), ("a3", "m")] + [("m", "pb")] * 4


def test_extracted_plates_of_a_small_mim_pair(tmp_path):
    cells.write_gds("cap_small", tmp_path / "cap_small.gds")
    plates = checker.extract_capacitors(tmp_path / "cap_small.gds", "cap_small", "vss")
    assert sorted((plate.top, plate.bottom, plate.area) for plate in plates) == [
        ("ta", "ba", 25.0), ("ta", "ba", 25.0), ("tb", "bb", 25.0), ("tb", "bb", 25.0)]


# ------------------------------------------------------------------
# Dummies of resistor rows
# ------------------------------------------------------------------

def test_a_resistor_row_without_its_left_dummy_fails(tmp_path):
    layout, top = cells.draw("res_small")
    _remove(layout, top, UNIT_LAYERS, _column(_boxes(layout, top, "poly", "polyres")[0]))
    passed, text = _check(layout, "res_small", tmp_path)["dummies"]
    assert passed is False
    assert text.startswith("1 row ends without a dummy, the first at the left end of row 0"), text


def test_a_resistor_dummy_cut_from_the_bulk_fails(tmp_path):
    # The vias under the right dummy's met1 go, so that both its heads float.
    layout, top = cells.draw("res_small")
    _remove(layout, top, ["via"], _column(_boxes(layout, top, "poly", "polyres")[-1]))
    passed, text = _check(layout, "res_small", tmp_path)["dummies"]
    assert passed is False
    assert text.startswith("1 row ends without a dummy, the first at the right end of row 0"), text


def test_a_resistor_dummy_shorted_to_its_neighbour_fails(tmp_path):
    # A met1 bar over the top heads joins the right dummy to the last A unit, so vss and pa become one net.
    layout, top = cells.draw("res_small")
    unit, dummy = _boxes(layout, top, "poly", "polyres")[-2:]
    top.shapes(layer_index(layout, "met1")).insert(db.Box(unit.left, dummy.top + 500, dummy.right, dummy.top + 1000))
    lines = _check(layout, "res_small", tmp_path)
    assert lines["dummies"] == (False, "2 row ends without a dummy, the first at the left end of row 0 "
                                       "(0.175, 1.000)")
    assert lines["centroid"] == (False, "cannot be evaluated: no unit of A on m and pa found in the layout")


def test_a_matched_resistor_array_laid_out_without_dummies_fails(tmp_path):
    layout, top = cells.draw("passive_res_open", CASES)
    top.name = "passive_res_matched"
    lines = _check(layout, "passive_res_matched", tmp_path, CASES)
    assert lines["dummies"] == (False, "2 row ends without a dummy, the first at the left end of row 0 "
                                       "(0.175, 1.000)")
    assert lines["centroid"] == (True, "worst A | B 0.0 nm (limit 5.0 nm)")


def test_an_unmatched_resistor_array_without_dummies_is_not_held_to_them(tmp_path):
    cells.write_gds("passive_res_open", tmp_path / "passive_res_open.gds", CASES)
    lines = _lines("passive_res_open", tmp_path, root=CASES)
    assert lines["dummies"] == (True, "no dummy asked for by the parameter file")


def test_a_transistor_row_without_its_last_dummy_still_fails(tmp_path):
    layout, top = cells.draw("small_pair")
    poly = layer_index(layout, "poly")
    last = _boxes(layout, top, "poly", "diff")[-1]
    cut = db.Region(top.shapes(poly)) - db.Region(last)
    top.shapes(poly).clear()
    top.shapes(poly).insert(cut)
    passed, text = _check(layout, "small_pair", tmp_path)["dummies"]
    assert passed is False
    assert text.startswith("1 row ends without a dummy, the first at the right end of row 0"), text


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
@pytest.mark.parametrize("pattern, end", [(".ABBA", "right"), ("ABBA.", "left")])
def test_open_resistor_row_ends_in_either_order(pattern, end, order):
    units = [body(letter, index * 0.85) for index, letter in enumerate(pattern)]
    units += [body(letter, index * 0.85, y=8.0, row=1) for index, letter in enumerate(".BAAB.")]
    rows, missing = checker.open_row_ends(units[::-1] if order == "reversed" else units)
    assert rows == 2
    assert [(row, side) for row, side, _ in missing] == [(0, end)]


# ------------------------------------------------------------------
# Centroid of matched resistors and capacitors
# ------------------------------------------------------------------

AT_THE_LIMIT = pytest.mark.xfail(
    strict=True, reason="moving one of A's two units by 10 nm moves A's centroid by 5.0 nm, which is exactly "
                        "the 5 nm limit and passes, as it does for transistors")


@pytest.mark.parametrize("dx, passes, spread", [
    (4,  True,  "2.0"),
    (9,  True,  "4.5"),
    (11, False, "5.5"),
    pytest.param(10, False, "5.0", marks=AT_THE_LIMIT),
])
def test_a_moved_resistor_unit_against_the_tolerance(dx, passes, spread, tmp_path):
    # Every shape inside the first A unit's column moves (poly, polyres, licon, li, mcon, met1 and via).
    # The met2 tracks run past the column and stay.
    layout, top = cells.draw("res_small")
    first = _boxes(layout, top, "poly", "polyres")[1]
    _shift(layout, top, UNIT_LAYERS, _column(first), dx)
    lines = _check(layout, "res_small", tmp_path)
    assert lines["centroid"] == (passes, f"worst A | B {spread} nm (limit 5.0 nm)")
    assert lines["dummies"][0] is True


@pytest.mark.parametrize("dx, passes, spread", [
    (4,  True,  "2.0"),
    (9,  True,  "4.5"),
    (11, False, "5.5"),
    pytest.param(10, False, "5.0", marks=AT_THE_LIMIT),
])
def test_a_moved_top_plate_against_the_tolerance(dx, passes, spread, tmp_path):
    # Only the capm of the first A unit moves, its via3 and plates stay.
    layout, top = cells.draw("cap_small")
    first = _boxes(layout, top, "capm")[0]
    _shift(layout, top, ["capm"], first, dx)
    lines = _check(layout, "cap_small", tmp_path)
    assert lines["centroid"] == (passes, f"worst A | B {spread} nm (limit 5.0 nm)")


@pytest.mark.parametrize("dx, passes, spread", [(4, True, "4.0"), (10, False, "10.0")])
@pytest.mark.parametrize("case, names, index", [
    ("passive_res_centre", UNIT_LAYERS, 2),
    ("passive_cap_centre", ("capm",), 1),
])
def test_a_lone_centre_unit_moved_against_the_tolerance(case, names, index, dx, passes, spread, tmp_path):
    # B is one unit on A's centroid, so moving it moves B's centroid by the whole step.
    layout, top = cells.draw(case, CASES)
    unit = _boxes(layout, top, *(("poly", "polyres") if names == UNIT_LAYERS else names))[index]
    _shift(layout, top, names, _column(unit) if names == UNIT_LAYERS else unit, dx)
    lines = _check(layout, case, tmp_path, CASES)
    assert lines["centroid"] == (passes, f"worst A | B {spread} nm (limit 5.0 nm)")


def test_a_moved_resistor_body_only_is_seen_alike(tmp_path):
    # Only poly and polyres of the first A unit move, and the heads stay on their contacts.
    layout, top = cells.draw("res_small")
    first = _boxes(layout, top, "poly", "polyres")[1]
    _shift(layout, top, ["poly", "polyres"], _strip(first), 11)
    assert _check(layout, "res_small", tmp_path)["centroid"] == (False, "worst A | B 5.5 nm (limit 5.0 nm)")


MOVES = {"A further": ({"A": 14, "C": 6}, "A | B 7.0"), "C further": ({"A": 6, "C": 14}, "C | D 7.0")}


def _units_of(layout, top, kind):
    if kind == "resistor":
        return [(box, _strip(box), ["poly", "polyres"]) for box in _boxes(layout, top, "poly", "polyres")]
    return [(box, box, ["capm"]) for box in _boxes(layout, top, "capm")]


@pytest.mark.parametrize("groups", ["as declared", "reversed"])
@pytest.mark.parametrize("move", MOVES)
@pytest.mark.parametrize("cell, kind, firsts", [
    ("passive_res_groups", "resistor",  {"A": 1, "C": 7}),
    ("passive_cap_groups", "capacitor", {"A": 0, "C": 2}),
])
def test_the_worse_of_two_drawn_groups_in_either_order(cell, kind, firsts, move, groups, tmp_path):
    # Each move takes one of a member's two units, so the member's centroid moves by half of it.
    layout, top = cells.draw(cell, CASES)
    units = _units_of(layout, top, kind)
    shifts, name = MOVES[move]
    for letter, dx in shifts.items():
        _, inside, names = units[firsts[letter]]
        _shift(layout, top, names, inside, dx)
    path = _saved(layout, cell, tmp_path)
    found = checker.declared(cell, CASES)
    if groups == "reversed":
        found = dataclasses.replace(found, matched=found.matched[::-1])
    extracted = checker.EXTRACTORS[kind](path, cell, found.bulk)
    assert checker.check_centroid(extracted, found, 0.005) == (False, f"worst {name} nm (limit 5.0 nm)")


@pytest.mark.parametrize("groups", [[("A", "B"), ("C", "D")], [("C", "D"), ("A", "B")]],
                         ids=["worst last", "worst first"])
@pytest.mark.parametrize("kind", ["resistor", "capacitor"])
def test_the_worse_of_two_synthetic_groups_in_either_order(kind, groups):
    unit = body if kind == "resistor" else plate
    units = [unit("A", 0.0), unit("B", 0.002), unit("C", 0.0, y=9.0), unit("D", 0.009, y=9.0)]
    devices = RESISTOR_DEVICES if kind == "resistor" else CAPACITOR_DEVICES
    found = Declared(devices, [[frozenset(member) for member in pair] for pair in groups], [], "vss", True,
                     kind=kind)
    assert checker.check_centroid(units, found, 0.005) == (False, "worst C | D 9.0 nm (limit 5.0 nm)")


@pytest.mark.parametrize("order", [("C", "A", "B"), ("A", "B", "C")], ids=["far first", "far last"])
@pytest.mark.parametrize("kind", ["resistor", "capacitor"])
def test_the_largest_spread_of_three_members_in_either_order(kind, order):
    unit = body if kind == "resistor" else plate
    units = [unit("A", 0.0), unit("B", 0.1), unit("C", 0.3)]
    devices = RESISTOR_DEVICES if kind == "resistor" else CAPACITOR_DEVICES
    offsets = checker.centroid_offsets(units, devices, group(*order), kind)
    assert [spread for _, spread in offsets] == [pytest.approx(0.3)]


@pytest.mark.parametrize("shift, passes", [(0.0051, False), (0.0049, True)])
@pytest.mark.parametrize("kind", ["resistor", "capacitor"])
def test_synthetic_offsets_against_the_tolerance(kind, shift, passes):
    unit = body if kind == "resistor" else plate
    devices = RESISTOR_DEVICES if kind == "resistor" else CAPACITOR_DEVICES
    found = Declared(devices, group("A", "B"), [], "vss", True, kind=kind)
    passed, text = checker.check_centroid([unit("A", 0.0), unit("B", shift)], found, 0.005)
    assert passed is passes, text


def test_the_centroid_of_resistors_is_weighted_by_area():
    units = [body("A", 0.0, area=3.0), body("A", 1.0, area=1.0), body("B", 0.25)]
    found = Declared(RESISTOR_DEVICES, group("A", "B"), [], "vss", True, kind="resistor")
    assert checker.check_centroid(units, found, 0.005) == (True, "worst A | B 0.0 nm (limit 5.0 nm)")


def test_a_chain_is_found_by_its_links():
    devices = {"A": ("p", "q", "r", "s"), "B": ("t", "s")}
    units = [Body(0.0, 0.0, 1.0, frozenset({"p", "q"}), 0), Body(3.0, 0.0, 1.0, frozenset({"q", "r"}), 0),
             Body(6.0, 0.0, 1.0, frozenset({"r", "s"}), 0), Body(3.0, 0.0, 3.0, frozenset({"t", "s"}), 0)]
    found = checker.members_of(units, devices, {"A"}, "resistor")
    assert checker.centroid(found) == pytest.approx((3.0, 0.0))


def test_a_chain_with_an_open_link_cannot_be_evaluated():
    # p to r skips the node q, so it is no link of the chain.
    devices = {"A": ("p", "q", "r"), "B": ("t", "r")}
    units = [Body(0.0, 0.0, 1.0, frozenset({"p", "q"}), 0), Body(3.0, 0.0, 1.0, frozenset({"p", "r"}), 0),
             Body(1.5, 0.0, 1.0, frozenset({"t", "r"}), 0)]
    with pytest.raises(CheckError, match="no unit of A on q and r found"):
        checker.centroid_offsets(units, devices, group("A", "B"), "resistor")


@pytest.mark.parametrize("kind, devices", [
    ("resistor",  {"A": ("p", "m"), "B": ("m", "p")}),
    ("resistor",  {"A": ("p", "q", "m"), "B": ("q", "m")}),
    ("capacitor", {"A": ("t", "b"), "B": ("t", "b")}),
], ids=["resistors reversed", "resistor on a link", "capacitors"])
def test_passive_devices_on_the_same_nets_cannot_be_told_apart(kind, devices):
    found = Declared(devices, group("A", "B"), [], "vss", True, kind=kind)
    with pytest.raises(CheckError, match="so their units cannot be told apart"):
        checker.check_centroid([], found, 0.005)


@pytest.mark.parametrize("cell, old, new, message", [
    ("res_small", "pb", "px", "no unit of B on m and pb found in the layout"),
    ("cap_small", "tb", "tx", "no unit of B on bb and tb found in the layout"),
])
def test_a_drawn_member_with_no_unit_cannot_be_evaluated(cell, old, new, message, tmp_path):
    layout, top = cells.draw(cell)
    _relabel(layout, top, old, new)
    lines = _check(layout, cell, tmp_path)
    assert lines["centroid"] == (False, f"cannot be evaluated: {message}")
    assert all(passed for name, (passed, _) in lines.items() if name != "centroid")


# ------------------------------------------------------------------
# Layouts that cannot be evaluated
# ------------------------------------------------------------------

def _all_fail(lines, message):
    return all(not passed and text.startswith("cannot be evaluated: ") and message in text
               for passed, text in lines.values())


@pytest.mark.parametrize("cell", ["res_small", "cap_small"])
def test_a_missing_passive_layout_fails(cell, tmp_path):
    assert _all_fail(_lines(cell, tmp_path), "layout is missing")


def _garbage(path, cell):
    path.write_bytes(bytes(range(256)) * 4)


def _empty(path, cell):
    path.write_bytes(b"")


def _truncated(path, cell):
    cells.write_gds(cell, path)
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])


@pytest.mark.parametrize("spoil", [_garbage, _empty, _truncated], ids=["garbage", "empty", "truncated"])
@pytest.mark.parametrize("cell", ["res_small", "cap_small"])
def test_an_unreadable_passive_layout_fails(cell, spoil, tmp_path):
    spoil(tmp_path / f"{cell}.gds", cell)
    assert _all_fail(_lines(cell, tmp_path), "unreadable layout")


@pytest.mark.parametrize("cell", ["res_small", "cap_small"])
def test_a_passive_layout_without_the_cell_fails(cell, tmp_path):
    layout, top = cells.draw(cell)
    top.name = "other"
    assert _all_fail(_check(layout, cell, tmp_path), f"no cell named {cell}")


@pytest.mark.parametrize("cell, layer, message", [
    ("res_small", "polyres", "no resistor body found in res_small"),
    ("cap_small", "capm",    "no top plate found in cap_small"),
])
def test_a_passive_cell_with_no_device_fails(cell, layer, message, tmp_path):
    layout, _ = cells.draw(cell)
    layout.clear_layer(layer_index(layout, layer))
    assert _all_fail(_check(layout, cell, tmp_path), message)


def test_a_top_plate_without_via3_cannot_be_evaluated(tmp_path):
    layout, top = cells.draw("cap_small")
    first = _boxes(layout, top, "capm")[0]
    _remove(layout, top, ["via3"], first)
    assert _all_fail(_check(layout, "cap_small", tmp_path), "top plate at (2.500, 2.500) has no via3 on it")


def test_a_top_plate_without_its_bottom_plate_cannot_be_evaluated(tmp_path):
    layout, top = cells.draw("cap_small")
    first = _boxes(layout, top, "capm")[0]
    met3 = layer_index(layout, "met3")
    kept = db.Region(top.shapes(met3)) - db.Region(first)
    top.shapes(met3).clear()
    top.shapes(met3).insert(kept)
    assert _all_fail(_check(layout, "cap_small", tmp_path), "has no met3 bottom plate under its centre")


def test_a_resistor_body_with_one_head_cannot_be_evaluated(tmp_path):
    layout, top = cells.draw("res_small")
    first = _boxes(layout, top, "poly", "polyres")[1]
    poly = layer_index(layout, "poly")
    kept = db.Region(top.shapes(poly)) - db.Region(db.Box(first.left, first.top, first.right, first.top + 5000))
    top.shapes(poly).clear()
    top.shapes(poly).insert(kept)
    assert _all_fail(_check(layout, "res_small", tmp_path), "has no poly head at two opposite ends")


@pytest.mark.parametrize("cell, layers, message", [
    ("res_small", ("poly", "polyres"), "resistor body at (-19.500, 1.500) is not a rectangle"),
    ("cap_small", ("capm", "via3"),    "top plate at (-19.500, 1.500) is not a rectangle"),
])
def test_a_passive_that_is_no_rectangle_fails(cell, layers, message, tmp_path):
    layout, top = cells.draw(cell)
    for name in layers:
        drawing.rect(layout, top, name, -21.0, 0.0, -20.0, 3.0)
        drawing.rect(layout, top, name, -21.0, 0.0, -18.0, 1.0)
    assert _all_fail(_check(layout, cell, tmp_path), message)


def test_a_passive_limit_that_is_no_finite_positive_number_is_refused():
    found = Declared(RESISTOR_DEVICES, group("A", "B"), [], "vss", True, kind="resistor")
    with pytest.raises(CheckError, match="finite positive number"):
        checker.check_centroid([body("A", 0.0), body("B", 0.0)], found, math.inf)
