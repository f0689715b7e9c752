# ==================================================================
# test_resistor.py  res_high_po arrays against hand calculation
# ==================================================================
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pangem import cells, layout as drawing, tech
from pangem.layout import layer_index, to_dbu
from pangem.primitives import guard_ring, resistor

from drawn import region
from test_build import _dates

# width, length, dummies at each row end, rows and units of each device, worked by hand
EXPECTED = {
    "load_pair":   (1.41, 1.3,  1, 1, {"A": 1, "B": 1}),
    "degen_array": (5.73, 0.51, 1, 3, {"A": 10, "B": 10, "C": 3}),
    "bias_pair":   (0.35, 8.0,  1, 1, {"A": 1, "B": 1}),
    "sense_pair":  (0.35, 20.0, 1, 1, {"A": 1, "B": 1}),
    "res_small":   (0.35, 2.0,  1, 1, {"A": 2, "B": 2}),
    "res_large":   (2.85, 10.0, 2, 2, {"A": 4, "B": 4}),
}

# licon slots across one head, as many as licon.2b and licon.8a let in
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

WIRING = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


# ------------------------------------------------------------------
# Reading the drawing back
# ------------------------------------------------------------------

def schematics():
    spec = importlib.util.spec_from_file_location("schematics", Path("cells", "schematics.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def traced(layout, top, layers, joins, labels):
    """Nets extracted from the drawn shapes, named by the pin labels they reach."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    for name, shapes in layers.items():
        extractor.register(shapes, name)
        extractor.connect(shapes)
    for first, second in joins:
        extractor.connect(layers[first], layers[second])
    for metal in labels:
        text = extractor.make_text_layer(layer_index(layout, f"{metal}_label"), f"{metal}_label")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    return extractor


def net_at(extractor, shapes, x, y):
    net = extractor.probe_net(shapes, db.Point(x, y))
    return net.expanded_name() if net else None


def bodies(layout, top):
    return region(layout, top, "poly") & region(layout, top, "polyres")


def units(layout, top, built):
    """Each drawn body with its device letter, None for a dummy.

    The letter is found from the labelled nets that the body's two heads reach through the wiring,
    and never from the order of the bodies, so a unit placed or wired in the wrong spot fails here.
    """
    poly = region(layout, top, "poly")
    layers = {"heads": poly - region(layout, top, "polyres")} | {name: region(layout, top, name) for name in WIRING}
    names = list(layers)
    extractor = traced(layout, top, layers, zip(names, names[1:]), ("met1", "met2", "met3"))

    letters = {frozenset({built.bulk}): None}
    for letter, nets in built.devices.items():
        for pair in zip(nets, nets[1:]):
            letters[frozenset(pair)] = letter
    found = []
    for body in bodies(layout, top).each():
        box = body.bbox()
        middle = (box.left + box.right) // 2
        ends = frozenset(net_at(extractor, layers["heads"], middle, y) for y in (box.bottom - 1, box.top + 1))
        assert ends in letters, f"body at {box} joins {sorted(map(str, ends))}"
        found.append((box, letters[ends]))
    return found


def centroid(found, member):
    """Area-weighted centre of the member's bodies, in database units."""
    boxes = [box for box, letter in found if letter in member]
    total = sum(box.area() for box in boxes)
    return (sum(box.area() * (box.left + box.right) / 2 for box in boxes) / total,
            sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / total)


def build_twice(cell, folder):
    """The GDS of two builds, each in its own process with its own hash seed."""
    found = []
    for seed in ("1", "2"):
        out = folder / seed
        run = subprocess.run([sys.executable, "-m", "pangem", "gds", cell, "--out", str(out)],
                             capture_output=True, text=True, env={**os.environ, "PYTHONHASHSEED": seed})
        assert run.returncode == 0, run.stderr
        found.append((out / "gds" / f"{cell}.gds").read_bytes())
    return found


def drawn(built):
    layout = drawing.new_layout()
    top, hole, _, pins = resistor.draw(layout, built, "resistor")
    return layout, top, hole, pins


def assert_bodies(layout, top, built):
    found = bodies(layout, top)
    placed = sum(len(row.strip()) + 2 * built.dummies for row in built.rows)
    assert found.count() == placed
    for body in found.each():
        box = body.bbox()
        assert body.is_box()
        assert (box.width(), box.height()) == (to_dbu(built.width), to_dbu(built.length))


# ------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------

def test_the_cells_worked_by_hand_are_resistor_cells_of_the_library():
    # A cell added to the library needs no hand figures here; those below are for the cells named.
    found = [cell for cell in cells.library() if cells.primitive(cell)[1]["primitive"] == "resistor"]
    assert set(EXPECTED) <= set(found)


@pytest.mark.parametrize("cell", EXPECTED)
def test_bodies_are_the_units_and_dummies_at_the_drawn_size(cell):
    width, length, dummies, rows, counts = EXPECTED[cell]
    layout, top = cells.draw(cell)
    found = bodies(layout, top)
    assert found.count() == sum(counts.values()) + 2 * dummies * rows
    for body in found.each():
        assert body.is_box()
        assert (body.bbox().width(), body.bbox().height()) == (to_dbu(width), to_dbu(length))


@pytest.mark.parametrize("cell", EXPECTED)
def test_every_head_holds_its_licon_slots(cell):
    width = EXPECTED[cell][0]
    layout, top = cells.draw(cell)
    poly, marker, licon = region(layout, top, "poly"), region(layout, top, "polyres"), region(layout, top, "licon")
    heads = poly - marker
    assert heads.count() == 2 * bodies(layout, top).count()
    for head in heads.each():
        slots = licon & db.Region(head)
        assert slots.count() == SLOTS[width]
        for slot in slots.each():
            assert slot.is_box()
            assert (slot.bbox().width(), slot.bbox().height()) == (to_dbu(0.19), to_dbu(2.0))
    assert (licon & marker).is_empty()
    assert ((licon & heads).sized(to_dbu(tech.RES_SLOT_ENCL)) - heads).is_empty()


@pytest.mark.parametrize("cell", EXPECTED)
def test_each_body_reaches_the_nets_of_its_device(cell):
    _, _, dummies, rows, counts = EXPECTED[cell]
    built, _ = cells.primitive(cell)
    layout, top = cells.draw(cell)
    found = units(layout, top, built)
    for letter, count in counts.items():
        assert sum(1 for _, name in found if name == letter) == count
    assert sum(1 for _, name in found if name is None) == 2 * dummies * rows


@pytest.mark.parametrize("cell", EXPECTED)
def test_netlist_sizes_agree_with_the_parameter_file(cell):
    width, length, _, _, counts = EXPECTED[cell]
    built, values = cells.primitive(cell)
    sizes = cells.sizes(built)
    assert sizes == {"width": width, "length": length, **{f"{letter}_units": count for letter, count in counts.items()}}
    assert (sizes["width"], sizes["length"]) == (values["width"], values["length"])


def test_the_degeneration_sizes_are_worked_by_hand():
    sizes = cells.sizes(cells.primitive("degen_array")[0])
    assert sizes == {"width": 5.73, "length": 0.51, "A_units": 10, "B_units": 10, "C_units": 3}

    # three units in series against ten in parallel
    assert sizes["C_units"] * sizes["A_units"] == 30


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_schematic_holds_the_devices_of_the_parameter_file(cell):
    built, _ = cells.primitive(cell)
    devices, ports = schematics().RESISTORS[cell]
    wanted = []
    for letter, nets in built.devices.items():
        if built.series(letter):
            wanted += [(plus, minus, "1") for plus, minus in zip(nets, nets[1:])]
        else:
            wanted.append((nets[0], nets[-1], f"{letter}_units"))
    assert sorted(device[1:] for device in devices) == sorted(wanted)
    assert set(ports) == set(built.nets()) | {built.bulk}
    sizes = cells.sizes(built)
    assert all(units == "1" or units in sizes for _, _, _, units in devices)


@pytest.mark.parametrize("cell", ["degen_array", "res_small", "res_large"])
def test_matched_members_share_one_centroid(cell):
    built, _ = cells.primitive(cell)
    assert built.matched
    layout, top = cells.draw(cell)
    found = units(layout, top, built)
    for group in built.matched:
        centres = [centroid(found, member) for member in group]
        for centre in centres[1:]:
            assert math.dist(centre, centres[0]) <= 1, (cell, group, centres)


@pytest.mark.parametrize("cell", EXPECTED)
def test_two_builds_are_equal_byte_for_byte(cell, tmp_path):
    built = build_twice(cell, tmp_path)
    assert len(built[0]) > 1000
    assert built[0] == built[1]
    assert all(date == bytes(24) for date in _dates(built[0]))


# ------------------------------------------------------------------
# Each limit, just inside and just past
# ------------------------------------------------------------------

PAIR = {"A": ("pa", "m"), "B": ("pb", "m")}
GOOD = {"width": 0.35, "length": 2.0, "rows": ["ABBA"], "devices": PAIR, "matched": [["A", "B"]]}
WIDTHS = "0.35, 0.69, 1.41, 2.85, 5.73 um"
NETS = {"pa": 0.8, "pb": 0.8, "m": 0.8, "vss": 0.8}


@pytest.mark.parametrize("changes, message", [
    ({"width": 0.30}, f"width 0.3 um is not one that the kit models, which are {WIDTHS} (P+ poly.1a)"),
    ({"width": 0.345}, f"width 0.345 um is not one that the kit models, which are {WIDTHS} (P+ poly.1a)"),
    ({"width": 1.0}, f"width 1.0 um is not one that the kit models, which are {WIDTHS}"),
    ({"width": "0.35"}, "width must be a number in um, not '0.35'"),
    ({"width": True}, "width must be a number in um, not True"),
    ({"length": 0.505}, "length 0.505 um must lie from 0.51 to 100.0 um"),
    ({"length": 0.50}, "length 0.5 um must lie from 0.51 to 100.0 um"),
    ({"length": 1.002}, "length 1.002 um is off the 0.005 um grid"),
    ({"length": 100.005}, "length 100.005 um must lie from 0.51 to 100.0 um"),
    ({"length": float("inf")}, "length must be a number in um, not inf"),
    ({"length": None}, "length must be a number in um, not None"),
    ({"space": 0.205}, "space 0.205 um must lie from 0.21 to 10.0 um"),
    ({"space": 10.005}, "space 10.005 um must lie from 0.21 to 10.0 um"),
    ({"width": 5.73, "space": 0.275}, "space 0.275 um is below the 0.28 um that the met1 over heads wider than "
                                      "3.0 um needs (m1.3b)"),
    ({"dummies": -1}, "dummies must be a whole number from 0 to 4, not -1"),
    ({"dummies": 5}, "dummies must be a whole number from 0 to 4, not 5"),
    ({"dummies": 1.0}, "dummies must be a whole number from 0 to 4, not 1.0"),
    ({"bulk": "VSS"}, "bulk must be a lower-case net name, not 'VSS'"),
    ({"rows": "ABBA"}, "rows must be a list of pattern strings, not 'ABBA'"),
    ({"rows": []}, "rows must be a list of pattern strings"),
    ({"rows": ["ABBA", 7]}, "rows must be a list of pattern strings"),
    ({"rows": ["ABBA", "  "]}, "rows must be a list of pattern strings"),
    ({"rows": ["AB BA"]}, "row 'AB BA' holds a space, and a resistor row is one run of units"),
    ({"rows": ["ABbA"]}, "row 'ABbA' places device b, which is not declared"),
    ({"rows": ["ABCA"]}, "row 'ABCA' places device C, which is not declared"),
    ({"rows": ["AA"], "matched": []}, "device B is declared but placed in no row"),
    ({"space": 0.505, "rows": ["ABBA", "ABB"]}, "row 'ABB' cannot be centred on the 0.005 um grid"),
    ({"rows": ["AB"] * 33}, "33 rows is above the largest array of 32 rows"),
    ({"rows": ["AB" * 199 + "A"]}, "401 units is above the largest cell of 400 units"),
    ({"devices": []}, "devices must map capital letters to their nets"),
    ({"devices": {"a": ("pa", "m")}}, "device name 'a' must be one capital letter"),
    ({"devices": {"A": ("pa", "x", "y", "m"), "B": ("pb", "m")}},
     "device A is a chain of 3 units in series, but the rows place 2"),
    ({"devices": {"A": ("pa", "x", "m"), "B": ("pb", "x")}},
     "net x is an inner node of the chain A and is used elsewhere"),
    ({"devices": {"A": ("pa", "vss", "m"), "B": ("pb", "m")}},
     "the bulk net vss is an inner node of the chain A"),
    ({"devices": {"A": ("pa", "m"), "B": ("m", "pa")}},
     "devices A and B both have a unit between m and pa, so their units cannot be told apart"),
    ({"devices": {"A": ("pa", "pa"), "B": ("pb", "m")}}, "device A names a net twice in ['pa', 'pa']"),
    ({"devices": {"A": ("pa", "m", "pa"), "B": ("pb", "m")}}, "device A names a net twice in ['pa', 'm', 'pa']"),
    ({"devices": {"A": ("Pa", "m"), "B": ("pb", "m")}}, "device A must give two or more lower-case net names"),
    ({"devices": {"A": ("pa",), "B": ("pb", "m")}}, "device A must give two or more lower-case net names"),
    ({"devices": {"A": "pa m", "B": ("pb", "m")}}, "device A must give two or more lower-case net names"),
    ({"matched": "AB"}, "matched must be a list of groups, not 'AB'"),
    ({"matched": [["A", "C"]]}, "matched group ['A', 'C'] names unknown device C"),
    ({"matched": [["A", "A"]]}, "matched group ['A', 'A'] names a device twice"),
    ({"matched": [["A+B", "B"]]}, "matched group ['A+B', 'B'] names a device twice"),
    ({"matched": [["A"]]}, "matched group ['A'] needs two members at least"),
    ({"dummies": 0}, "a matched array must close its rows with dummies, so dummies must be at least 1"),
    ({"track_width": {"pa": 0.8, "pb": 0.8, "m": 0.8}},
     "track_width must give one width for each net, not ['m', 'pa', 'pb'] for ['m', 'pa', 'pb', 'vss']"),
    ({"track_width": NETS | {"zz": 0.8}},
     "track_width must give one width for each net, not ['m', 'pa', 'pb', 'vss', 'zz']"),
    ({"track_width": 0.315}, "0.315 um must lie from 0.32 to 10.0 um"),
    ({"track_width": NETS | {"m": 0.315}}, "track_width of m 0.315 um must lie from 0.32 to 10.0 um"),
    ({"track_width": NETS | {"pa": 10.005}}, "track_width of pa 10.005 um must lie from 0.32 to 10.0 um"),
    ({"ballast": {"pa": 10, "pb": 10}}, "ballast names 2 nets, and one run up the side holds one"),
    ({"ballast": {"zz": 10}}, "ballast names 'zz', which is no signal net of the array"),
    ({"ballast": {"vss": 10}}, "ballast names 'vss', which is no signal net of the array"),
    ({"ballast": {"pa": 0}}, "ballast of pa must be a whole number of squares from 1 to 2000, not 0"),
    ({"ballast": {"pa": 2001}}, "ballast of pa must be a whole number of squares from 1 to 2000, not 2001"),
    ({"ballast": {"pa": 10.5}}, "ballast of pa must be a whole number of squares from 1 to 2000, not 10.5"),
    ({"ballast": {"pa": True}}, "ballast of pa must be a whole number of squares from 1 to 2000, not True"),
    ({"ballast": ["pa"]}, "ballast must map nets to squares, not ['pa']"),
    ({"spines": "middle"}, "spines must be one of ('side', 'centre')"),
    ({"rows": ["ABBA", "BAAB"], "spines": ["pa", "m"]}, "spines must name each joined net once, m, pa, pb"),
    ({"rows": ["ABBA", "BAAB"], "spines": ["pa", "m", "pb", "m"]}, "spines must name each joined net once"),
    ({"spines": "centre", "track_width": NETS | {"pb": 0.365}},
     "track_width of pb cannot hold a via2 under a centre spine, which needs 0.37 um"),
])
def test_a_value_just_past_its_limit_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        resistor.ResistorArray(**(GOOD | changes))


def test_a_width_between_the_kits_widths_names_no_rule():
    with pytest.raises(ValueError) as error:
        resistor.ResistorArray(**(GOOD | {"width": 1.0}))
    assert "poly.1a" not in str(error.value)


@pytest.mark.parametrize("changes", [
    *({"width": width} for width in SLOTS),
    {"length": 0.51}, {"length": 100.0},
    {"space": 0.21}, {"space": 10.0}, {"width": 5.73, "space": 0.28}, {"width": 2.85, "space": 0.21},
    {"dummies": 0, "matched": []}, {"dummies": 4},
    {"rows": ["AB"] * 32}, {"rows": ["AB" * 199]},
    {"track_width": 0.32}, {"track_width": 10.0}, {"track_width": NETS | {"m": 0.32}},
    {"ballast": {"pa": 1}}, {"ballast": {"m": 2000}},
    {"spines": "centre", "track_width": 0.37, "rows": ["ABBA", "BAAB"]},
    {"spines": ["pb", "pa", "m"], "track_width": 0.37, "rows": ["ABBA", "BAAB"]},
    {"devices": {"A": ("pa", "a1", "a2", "m"), "B": ("pb", "m")}, "rows": ["ABABA"], "matched": []},
])
def test_a_value_at_its_limit_is_drawn(changes):
    built = resistor.ResistorArray(**(GOOD | changes))
    layout, top, _, _ = drawn(built)
    assert_bodies(layout, top, built)


# ------------------------------------------------------------------
# Values picked as the greater or lesser, in both orders
# ------------------------------------------------------------------

@pytest.mark.parametrize("rows", [["ABBA", "AB"], ["AB", "ABBA"]])
def test_the_widest_row_sets_the_axis_in_either_order(rows):
    built = resistor.ResistorArray(**(GOOD | {"rows": rows, "matched": []}))
    layout, top, _, _ = drawn(built)
    lines = {}
    for body in bodies(layout, top).each():
        lines.setdefault(body.bbox().bottom, db.Region()).insert(body)
    narrow, wide = sorted((shapes.bbox() for shapes in lines.values()), key=lambda box: box.width())
    assert wide.width() - narrow.width() == 2 * to_dbu(built.pitch)
    assert narrow.center().x == wide.center().x
    assert bodies(layout, top).bbox().width() == wide.width()


@pytest.mark.parametrize("track_width", [0.32, 10.0])
def test_the_ring_clears_the_poly_and_the_heads(track_width):
    # Narrow tracks leave the poly heads outermost and wide ones the tracks.
    built = resistor.ResistorArray(**(GOOD | {"track_width": track_width, "width": 5.73}))
    layout, top, hole, _ = drawn(built)
    outer = guard_ring.draw(layout, top, hole, net=built.bulk, diffusion=())
    ring = db.Region(db.Box(*map(to_dbu, outer))) - db.Region(db.Box(*map(to_dbu, hole)))
    poly = region(layout, top, "poly")
    metal = region(layout, top, "met1") - ring
    assert (poly.sized(to_dbu(tech.RES_DIFF_SPACE) - 1) & region(layout, top, "tap")).is_empty()
    assert (metal.sized(to_dbu(tech.MET1_WIDE_SPACE) - 1) & ring).is_empty()


@pytest.mark.parametrize("wide, narrow", [("pa", "pb"), ("pb", "pa")])
def test_spines_and_tracks_follow_the_wider_of_two_widths(wide, narrow):
    widths = NETS | {wide: 3.5, narrow: 0.4}
    built = resistor.ResistorArray(**(GOOD | {"rows": ["ABBA", "BAAB"], "track_width": widths}))
    layout, top, hole, _ = drawn(built)

    # spines stand left of the ring's hole, at least the least spine wide
    left = db.Region(db.Box(top.bbox().left, top.bbox().bottom, to_dbu(hole[0] - guard_ring.RING_WIDTH),
                            top.bbox().top))
    spines = sorted(shape.bbox().width() for shape in (region(layout, top, "met1") & left).each())
    wanted = sorted(to_dbu(max(resistor.SPINE_WIDTH, widths[net])) for net in ("pa", "pb", "m"))
    assert spines == wanted

    # wide tracks keep m2.3b from every other track
    assert region(layout, top, "met2").space_check(to_dbu(tech.MET2_WIDE_SPACE)).is_empty()


@pytest.mark.parametrize("squares", [1, 203, 2000])
def test_the_ballast_holds_the_squares_asked_for(squares):
    plain = resistor.ResistorArray(**GOOD)
    built = resistor.ResistorArray(**(GOOD | {"ballast": {"pa": squares}}))
    layout, top, _, pins = drawn(built)

    # The run is all the met2 that the plain array lacks, its stub across the gap to the track included.
    extra = region(layout, top, "met2").area() - region(*drawn(plain)[:2], "met2").area()
    width = resistor.BALLAST_WIDTH
    stub = (tech.MET2_WIDE_SPACE + width) / width
    assert extra * tech.DBU ** 2 / width ** 2 - stub == pytest.approx(squares, rel=0.01)
    assert pins["pa"][0] == "met2"
