# ==================================================================
# test_array.py  Matched arrays against hand calculation
# ==================================================================
import re

import klayout.db as db
import pytest

from pangem import cells, checker, layout as drawing, tech
from pangem.params import ParameterError
from pangem.primitives import array

from conftest import CASES
from drawn import region
from test_checker import _saved

# fingers x width x length of each device, worked by hand
EXPECTED = [
    ("gm_pair",     {"A": 36 * 8.5 * 0.3, "B": 36 * 8.5 * 0.3, "C": 1 * 10.2 * 0.3}),
    ("lo_quad",     {letter: 8 * 10.0 * 0.15 for letter in "ABCD"}),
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


def test_the_reference_is_a_thirtieth_of_a_side():
    built, _ = cells.primitive("gm_pair")
    for side in "AB":
        assert built.fingers(side) * built.finger(side) == pytest.approx(30 * built.fingers("C") * built.finger("C"))
        assert built.gate_area(side) == pytest.approx(30 * built.gate_area("C"))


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
    ({"unit_fingers": 3}, "unit_fingers must be an even number, not 3, or a table by device"),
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
    drawn = sum(len(island) * built.unit_fingers + 2 * built.dummies for row in built.rows for island in row.split())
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


# ------------------------------------------------------------------
# Gates at both ends, odd units, bands and the ballast
# ------------------------------------------------------------------

SIDES = {"A": ("da", "ga", "sa"), "B": ("db", "gb", "sb")}
APART = {"width": 2.0, "length": 0.3, "unit_fingers": 4, "rows": ["A B"], "devices": SIDES,
         "matched": [], "rf": [], "gate_contacts": "both"}


def _drawn(built):
    layout = drawing.new_layout()
    top, outline, pins = array.draw(layout, built, "array")
    return layout, top, outline, pins


def test_every_finger_is_contacted_at_both_ends():
    built, _ = cells.primitive("gm_pair")
    layout, top = cells.draw("gm_pair")
    real = sum(built.fingers(letter) for letter in built.devices)
    islands = sum(len(row.split()) for row in built.rows)
    poly = region(layout, top, "poly") - region(layout, top, "diff")
    cuts = region(layout, top, "licon") & poly
    # two cuts a finger, and one for each island end's dummy tie
    assert cuts.count() == 2 * real + 2 * islands


@pytest.mark.parametrize("contacts, ends", [("one", 1), ("both", 2)])
def test_a_pair_is_contacted_at_the_ends_asked_for(contacts, ends):
    built = array.MatchedArray(**(APART | {"gate_contacts": contacts}))
    layout, top, _, _ = _drawn(built)
    poly = region(layout, top, "poly") - region(layout, top, "diff")
    assert (region(layout, top, "licon") & poly).count() == ends * 8 + 4


@pytest.mark.parametrize("changes, message", [
    ({"rows": ["AB"], "devices": {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}},
     "has gates of two nets in island 'AB'"),
    ({"unit_fingers": {"A": 3, "B": 2}, "rows": ["AB"], "devices": {"A": ("da", "ga", "s"), "B": ("db", "ga", "s")}},
     "puts a unit of A with an odd finger count beside another unit"),
    ({"unit_fingers": {"A": 3}}, "unit_fingers gives no count for device B"),
    ({"unit_fingers": {"A": 2, "B": 2, "C": 2}}, "unit_fingers names unknown device C"),
    ({"unit_fingers": {"A": 0, "B": 2}}, "unit_fingers of A must be at least 1, not 0"),
    ({"unit_fingers": {"A": 65, "B": 2}}, "unit_fingers of A must be at most 64, not 65"),
    ({"gate_contacts": "top"}, "gate_contacts must be one of ('one', 'both'), not 'top'"),
    ({"routing": "bands", "gate_contacts": "one"}, "gate_contacts must be 'both'"),
    ({"routing": "wires"}, "routing must be one of ('tracks', 'bands'), not 'wires'"),
    ({"width": {"A": 2.0, "B": 3.0}, "rows": ["A B"]}, "row 'A B' mixes finger widths"),
    ({"width": {"A": 2.0}}, "width must give one finger width for each device"),
    ({"width": {"A": 2.0, "B": 0.415}}, "width 0.415 um is below the kit's least transistor width 0.42 um"),
    ({"spine_width": 0.3}, "spine_width 0.3 um must lie from the track width 0.4 um to 10.0 um"),
    ({"spine_width": 10.005}, "spine_width 10.005 um must lie from the track width 0.4 um to 10.0 um"),
    ({"spine_width": 4.001}, "spine_width must be a number in um on the 0.005 um grid"),
    ({"ballast": {"da": 10}}, "ballast names 'da', which is no source net of the array"),
    ({"ballast": {"sa": 0}}, "ballast of sa must be a whole number of squares from 1 to 2000, not 0"),
    ({"ballast": {"sa": 2001}}, "ballast of sa must be a whole number of squares from 1 to 2000, not 2001"),
    ({"ballast": {"sa": 10, "sb": 10}}, "ballast names 2 nets"),
    ({"right_spines": ["gx"]}, "right_spines must list nets of the array"),
    ({"gate_resistance": ["C"]}, "gate_resistance names unknown device C"),
])
def test_a_bad_value_of_the_new_parameters_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        array.MatchedArray(**(APART | changes))


def test_the_spine_width_just_inside_its_limits_is_drawn():
    for spine in (0.4, 10.0):
        built = array.MatchedArray(**(APART | {"rows": ["A B", "B A"], "spine_width": spine}))
        _drawn(built)


def test_an_odd_unit_alone_in_its_island_ends_on_its_drain():
    built = array.MatchedArray(**(APART | {"unit_fingers": {"A": 3, "B": 1}}))
    islands = array._islands(built, "A B", 0.0)
    assert [net for _, net in islands[0]["strips"]] == ["sa", "sa", "da", "sa", "da", "da"]
    assert [net for _, net in islands[1]["strips"]] == ["sb", "sb", "db", "db"]


@pytest.mark.parametrize("squares", [40, 203, 400])
def test_the_ballast_holds_the_squares_asked_for(squares):
    built = array.MatchedArray(**(APART | {"rows": ["A B", "B A"], "routing": "bands", "spine_width": 2.0,
                                           "ballast": {"sa": squares}}))
    layout, top, _, pins = _drawn(built)

    # The run stands left of every spine, and its stub crosses the gap to the track's end.
    spines = region(layout, top, "met1").bbox().left
    box = top.bbox()
    ballast = region(layout, top, "met2") & db.Region(db.Box(box.left, box.bottom, spines, box.top))
    width = array.BALLAST_WIDTH
    stub = (tech.MET2_WIDE_SPACE + width) / width
    assert ballast.area() * tech.DBU ** 2 / width ** 2 - stub == pytest.approx(squares, rel=0.01)
    assert pins["sa"][0] / tech.DBU >= ballast.bbox().left


def test_mirrored_devices_find_their_bands_at_mirrored_heights():
    built, _ = cells.primitive("gm_pair")
    assert array._nets(built, "A B")[0] == ["sa", "da", "db", "sb"]
    assert array._nets(built, "C")[0] == ["sr", "dr"]


# ------------------------------------------------------------------
# Crossed tracks
# ------------------------------------------------------------------

QUAD = {"A": ("if_p", "lo_p", "x1"), "B": ("if_n", "lo_n", "x1"), "C": ("if_n", "lo_p", "x2"),
        "D": ("if_p", "lo_n", "x2")}
CROSSED = {"width": 2.0, "length": 0.15, "unit_fingers": 2, "rows": ["ABBA DCCD"], "devices": QUAD,
           "matched": [], "rf": [], "track_width": 0.6, "crossed": True}


def test_the_quad_mirror_exchanges_its_lo_and_source_nets():
    built = array.MatchedArray(**CROSSED)
    assert built.exchange() == {"lo_p": "lo_n", "lo_n": "lo_p", "x1": "x2", "x2": "x1"}


@pytest.mark.parametrize("changes, message", [
    ({"crossed": "yes"}, "crossed must be true or false, not 'yes'"),
    ({"rows": ["ABBA DCCD", "ABBA DCCD"]}, "crossed tracks need one row"),
    ({"rows": ["ABBA"], "devices": {"A": QUAD["A"], "B": QUAD["B"]}},
     "crossed tracks cross between islands, and row 'ABBA' has 1"),
    ({"rows": ["ABBA DCDC"]}, "read backwards does not mirror device"),
    ({"devices": QUAD | {"D": ("if_n", "lo_n", "x2")}}, "net if_n mirrors onto both if_n and if_p"),
])
def test_a_crossed_array_that_cannot_mirror_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        array.MatchedArray(**(CROSSED | changes))


def _connected(layout, top):
    """Connectivity of a drawn array from li1 to met3."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("li", "met1", "met2", "met3", "mcon", "via", "via2")
    layers = {name: extraction.make_layer(drawing.layer_index(layout, name), name) for name in names}
    for lower, cut, upper in (("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")):
        extraction.connect(layers[lower])
        extraction.connect(layers[cut], layers[lower])
        extraction.connect(layers[cut], layers[upper])
    extraction.connect(layers["met3"])
    extraction.extract_netlist()
    return extraction, layers


def _met2_of(layout, top, pins, net, connected=None):
    """The met2 of the net whose pin is named."""
    extraction, layers = connected or _connected(layout, top)
    probe = extraction.probe_net(layers["met2"], db.DBox(*pins[net]).center())
    return extraction.shapes_of_net(probe, layers["met2"], True).merged()


def test_each_crossed_track_mirrors_onto_its_partner_outside_the_crossing():
    built = array.MatchedArray(**CROSSED)
    layout, top, outline, pins = _drawn(built)
    axis = array._axis(built, built.rows[0])
    mirror = db.Trans(db.Trans.M90)
    shift = db.Trans(db.Vector(round(2 * axis / layout.dbu), 0))
    half = array._cross_half(built)
    crossing = db.Region(db.DBox(axis - half, -100, axis + half, 100).to_itype(layout.dbu))
    for net, partner in (("lo_p", "lo_n"), ("x1", "x2")):
        own = (_met2_of(layout, top, pins, net) - crossing).transformed(shift * mirror)
        other = _met2_of(layout, top, pins, partner) - crossing
        assert (own ^ other).is_empty(), net
    # each source net keeps to its own half, both at one height
    x1, x2 = (_met2_of(layout, top, pins, net).bbox() for net in ("x1", "x2"))
    assert x1.right < round(axis / layout.dbu) < x2.left and (x1.bottom, x1.top) == (x2.bottom, x2.top)


def test_the_partner_of_a_left_pin_stands_at_the_right_end():
    built = array.MatchedArray(**CROSSED)
    _, _, _, pins = _drawn(built)
    assert pins["lo_n"][0] > pins["lo_p"][0] and pins["x2"][0] > pins["x1"][0]
    assert (pins["lo_n"][1], pins["lo_n"][3]) == (pins["lo_p"][1], pins["lo_p"][3])
    assert pins["if_p"][0] == pins["if_n"][0] == pins["lo_p"][0]


def test_every_gate_of_a_crossed_array_reaches_its_own_pin():
    built = array.MatchedArray(**CROSSED)
    layout, top, _, pins = _drawn(built)
    extraction, layers = _connected(layout, top)
    found = {net: extraction.probe_net(layers["met2"], db.DBox(*pins[net]).center()) for net in ("lo_p", "lo_n")}
    assert found["lo_p"].cluster_id != found["lo_n"].cluster_id
    for net, probe in found.items():
        metal = extraction.shapes_of_net(probe, layers["li"], True)
        # the li1 of every gate bar on this net: A's two and C's one for lo_p, B's one and D's two for lo_n
        assert metal.count() == 3, net
