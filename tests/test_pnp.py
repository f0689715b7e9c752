# ==================================================================
# test_pnp.py  pnp_05v5 arrays against hand calculation
# ==================================================================
import math
import re

import klayout.db as db
import pytest

from pangem import __main__ as command
from pangem import cells, checker, layout as drawing, tech
from pangem.layout import layer_index, to_dbu
from pangem.primitives import pnp

from conftest import CASES
from drawn import region
from test_build import _dates
from test_params import _one_error
from test_resistor import build_twice, net_at, schematics, traced

# emitter side, dummy rings, units along each side of the grid and units of each device, worked by hand
EXPECTED = {
    "pnp_unit":        (0.68, 0, 1, {"A": 1}),
    "pnp_octet":       (0.68, 1, 5, {"A": 1, "B": 8}),
    "pnp_octet_large": (3.40, 1, 5, {"A": 1, "B": 8}),
}

KIT_SIZES = "0.68 x 0.68 and 3.4 x 3.4 um"

# two pnpid enclosures and the met1 wide space
LEAST_SPACE = 1.28

WIRING = ("diff", "licon", "li", "mcon", "met1", "via", "met2")


# ------------------------------------------------------------------
# Reading the drawing back
# ------------------------------------------------------------------

def emitters(layout, top):
    return region(layout, top, "diff") & region(layout, top, "psdm") & region(layout, top, "nwell")


def raw(layout, top, name):
    """Shapes as drawn, unmerged, so that two overlapping boxes stay two."""
    return db.Region(top.begin_shapes_rec(layer_index(layout, name)))


def extracted(layout, top):
    layers = {name: region(layout, top, name) for name in WIRING + ("tap",)}
    joins = [*zip(WIRING, WIRING[1:]), ("tap", "licon")]
    return layers, traced(layout, top, layers, joins, ("met1", "met2"))


def units(layout, top):
    """Each emitter's box and the labelled net it reaches through the wiring.

    The net is traced from the drawn shapes and never taken from the order of the emitters, so a unit
    placed or wired in the wrong spot fails here.
    """
    layers, extractor = extracted(layout, top)
    found = []
    for emitter in emitters(layout, top).each():
        box = emitter.bbox()
        found.append((box, net_at(extractor, layers["diff"], box.center().x, box.center().y)))
    return found


def placed(found):
    """The net of each unit by (column, row), counted from the lower left."""
    columns = sorted({box.left for box, _ in found})
    rows = sorted({box.bottom for box, _ in found})
    return {(columns.index(box.left), rows.index(box.bottom)): net for box, net in found}


def pattern(built):
    """The net that the parameters ask of each unit, rows stacked upwards and dummies on the base."""
    ring = built.dummies
    width, height = len(built.rows[0]) + 2 * ring, len(built.rows) + 2 * ring
    wanted = {}
    for row in range(height):
        for column in range(width):
            core = ring <= row < height - ring and ring <= column < width - ring
            wanted[column, row] = built.devices[built.rows[row - ring][column - ring]] if core else built.base
    return wanted


def centroid(found, nets):
    boxes = [box for box, net in found if net in nets]
    return (sum(box.left + box.right for box in boxes) / 2 / len(boxes),
            sum(box.bottom + box.top for box in boxes) / 2 / len(boxes))


def steps(values):
    return {second - first for first, second in zip(values, values[1:])}


def drawn(built):
    layout = drawing.new_layout()
    top, hole, _, pins = pnp.draw(layout, built, "pnp")
    return layout, top, hole, pins


def written(folder, values, name="pnp_case"):
    """A parameter file of the values, drawn as a library cell is."""
    (folder / name).mkdir()
    lines = ['kit = "sky130"', 'primitive = "pnp"', *(f"{key} = {value!r}" for key, value in values.items())]
    (folder / name / "params.py").write_text("\n".join(lines) + "\n")
    built, _ = cells.primitive(name, folder)
    return built, *cells.draw(name, folder)


def assert_emitters(layout, top, built):
    found = emitters(layout, top)
    ring = 2 * built.dummies
    assert found.count() == (len(built.rows) + ring) * (len(built.rows[0]) + ring)
    assert (region(layout, top, "diff") - found).is_empty()
    side = to_dbu(built.emitter)
    for emitter in found.each():
        assert emitter.is_box()
        assert (emitter.bbox().width(), emitter.bbox().height()) == (side, side)


def assert_own_pnpid(layout, top):
    found = emitters(layout, top)
    boxes = raw(layout, top, "pnpid")
    assert boxes.count() == found.count()
    enclosure = to_dbu(tech.PNPID_ENCL)
    for shape in boxes.each():
        box = shape.bbox()
        assert shape.is_box()
        inside = found & db.Region(box)
        assert inside.count() == 1
        assert inside.bbox().enlarged(enclosure, enclosure) == box

        # grown by one database unit, the box meets no other, so no two boxes touch
        assert boxes.interacting(db.Region(box.enlarged(1, 1))).count() == 1


# ------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------

def test_the_cells_worked_by_hand_are_pnp_cells_of_the_library():
    # A cell added to the library needs no hand figures here; those below are for the cells named.
    found = [cell for cell in cells.library() if cells.primitive(cell)[1]["primitive"] == "pnp"]
    assert set(EXPECTED) <= set(found)


@pytest.mark.parametrize("cell", EXPECTED)
def test_emitters_fill_the_grid_at_the_kits_size(cell):
    side, _, across, _ = EXPECTED[cell]
    built, _ = cells.primitive(cell)
    layout, top = cells.draw(cell)
    assert built.emitter == side
    assert emitters(layout, top).count() == across * across
    assert_emitters(layout, top, built)


@pytest.mark.parametrize("cell", EXPECTED)
def test_each_emitter_has_its_own_pnpid_box(cell):
    layout, top = cells.draw(cell)
    assert_own_pnpid(layout, top)


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_well_encloses_the_emitters_and_the_base_tap(cell):
    layout, top = cells.draw(cell)
    nwell, tap = region(layout, top, "nwell"), region(layout, top, "tap")
    base = tap & nwell
    assert nwell.count() == 1
    assert base.count() == 1
    assert (base - region(layout, top, "nsdm")).is_empty()
    reach = to_dbu(tech.NWELL_TAP_ENCL)
    assert (emitters(layout, top).sized(reach) - nwell).is_empty()
    assert (base.sized(reach) - nwell).is_empty()


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_collector_tap_stands_clear_of_the_well(cell):
    layout, top = cells.draw(cell)
    nwell, tap = region(layout, top, "nwell"), region(layout, top, "tap")
    collector = tap - nwell
    assert collector.count() == 1
    assert (collector - region(layout, top, "psdm")).is_empty()
    assert (collector.sized(to_dbu(tech.PSD_NWELL_SPACE) - 1) & nwell).is_empty()


@pytest.mark.parametrize("cell", EXPECTED)
def test_neighbouring_units_are_at_one_pitch(cell):
    across = EXPECTED[cell][2]
    built, _ = cells.primitive(cell)
    layout, top = cells.draw(cell)
    boxes = [shape.bbox() for shape in emitters(layout, top).each()]
    columns = sorted({box.left for box in boxes})
    rows = sorted({box.bottom for box in boxes})
    assert (len(columns), len(rows)) == (across, across)
    assert steps(columns) <= {to_dbu(built.pitch)}
    assert len(steps(rows)) <= 1
    assert {(box.left, box.bottom) for box in boxes} == {(x, y) for x in columns for y in rows}


@pytest.mark.parametrize("cell", EXPECTED)
def test_each_emitter_reaches_the_net_of_its_letter(cell):
    built, _ = cells.primitive(cell)
    layout, top = cells.draw(cell)
    found = units(layout, top)
    assert placed(found) == pattern(built)
    for letter, count in EXPECTED[cell][3].items():
        assert sum(1 for _, net in found if net == built.devices[letter]) == count


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_rings_carry_the_base_and_the_bulk(cell):
    built, _ = cells.primitive(cell)
    layout, top = cells.draw(cell)
    layers, extractor = extracted(layout, top)
    nwell = region(layout, top, "nwell")
    for ring, net in ((layers["tap"] & nwell, built.base), (layers["tap"] - nwell, built.bulk)):
        corner = ring.bbox()
        assert net_at(extractor, layers["tap"], corner.left + 1, corner.bottom + 1) == net


@pytest.mark.parametrize("cell, sizes", [
    # a 5 x 5 grid less its 3 x 3 core leaves 16 dummies
    ("pnp_octet",       {"A_units": 1, "B_units": 8, "dummy_units": 16}),
    ("pnp_octet_large", {"A_units": 1, "B_units": 8, "dummy_units": 16}),
    ("pnp_unit",        {"A_units": 1, "dummy_units": 0}),
])
def test_netlist_sizes_are_worked_by_hand(cell, sizes):
    built, _ = cells.primitive(cell)
    assert cells.sizes(built) == sizes
    assert sum(sizes.values()) == EXPECTED[cell][2] ** 2


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_schematic_holds_the_devices_of_the_parameter_file(cell):
    built, _ = cells.primitive(cell)
    model, devices, ports = schematics().PNPS[cell]
    side = f"{built.emitter:.2f}".replace(".", "p")
    assert model == f"pnp_05v5_W{side}L{side}"
    sizes = cells.sizes(built)
    wanted = [(built.bulk, built.base, net, f"{letter}_units") for letter, net in built.devices.items()]
    if sizes["dummy_units"]:
        wanted.append((built.bulk, built.base, built.base, "dummy_units"))
    assert sorted(device[1:] for device in devices) == sorted(wanted)
    assert set(ports) == set(built.devices.values()) | {built.base, built.bulk}
    assert all(units in sizes for *_, units in devices)


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_netlist_gives_each_device_its_units(cell, tmp_path):
    built, _ = cells.primitive(cell)
    target = tmp_path / f"{cell}.spice"
    cells.write_netlist(cell, target)
    text = target.read_text()
    side = f"{built.emitter:.2f}".replace(".", "p")
    model = f"sky130_fd_pr__pnp_05v5_W{side}L{side}"
    for name, _, _, emitter, units in schematics().PNPS[cell][1]:
        assert f"X{name} {built.bulk} {built.base} {emitter} {model} m={cells.sizes(built)[units]} " in text


@pytest.mark.parametrize("cell", ["pnp_octet", "pnp_octet_large"])
def test_matched_members_share_one_centroid(cell):
    built, _ = cells.primitive(cell)
    assert built.matched
    layout, top = cells.draw(cell)
    found = units(layout, top)
    for group in built.matched:
        centres = [centroid(found, {built.devices[letter] for letter in member}) for member in group]
        for centre in centres[1:]:
            assert math.dist(centre, centres[0]) <= 1, (cell, group, centres)


@pytest.mark.parametrize("cell", EXPECTED)
def test_two_builds_are_equal_byte_for_byte(cell, tmp_path):
    built = build_twice(cell, tmp_path)
    assert len(built[0]) > 1000
    assert built[0] == built[1]
    assert all(date == bytes(24) for date in _dates(built[0]))


# ------------------------------------------------------------------
# Parameter files through the commands
# ------------------------------------------------------------------

@pytest.mark.parametrize("view", ["gds", "netlist", "checker"])
def test_rows_ending_in_a_space_give_one_error(view, tmp_path, capsys):
    cell = "pnp_row_trailing_space"
    if view == "checker":
        assert checker.main([cell, "--root", str(CASES), "--gds", str(tmp_path)]) == 1
        text = capsys.readouterr().out.splitlines()[0].split("FAIL", 1)[1].strip()
    else:
        assert command.main([view, cell, "--root", str(CASES), "--out", str(tmp_path)]) == 1
        text = capsys.readouterr().err
    _one_error(text, cell, "holds a space")


# ------------------------------------------------------------------
# Each limit, just inside and just past
# ------------------------------------------------------------------

PAIR = {"A": "ea", "B": "eb"}
GOOD = {"emitter": 0.68, "rows": ["BBB", "BAB", "BBB"], "devices": PAIR, "matched": [["A", "B"]]}


def square(side, letter="A"):
    return {"rows": [letter * side] * side, "devices": {letter: "ea"}, "matched": []}


@pytest.mark.parametrize("changes, message", [
    ({"emitter": 0.5}, f"emitter 0.5 um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": 1.0}, f"emitter 1.0 um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": 0.685}, f"emitter 0.685 um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": 3.395}, f"emitter 3.395 um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": "0.68"}, f"emitter '0.68' um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": True}, f"emitter True um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": None}, f"emitter None um is not one that the kit models, which are {KIT_SIZES}"),
    ({"emitter": float("nan")}, f"emitter nan um is not one that the kit models, which are {KIT_SIZES}"),
    ({"dummies": -1}, "dummies must be a whole number from 0 to 2, not -1"),
    ({"dummies": 3}, "dummies must be a whole number from 0 to 2, not 3"),
    ({"dummies": 1.0}, "dummies must be a whole number from 0 to 2, not 1.0"),
    ({"dummies": True}, "dummies must be a whole number from 0 to 2, not True"),
    ({"dummies": "1"}, "dummies must be a whole number from 0 to 2, not '1'"),
    ({"space": 1.275}, f"space 1.275 um must lie from {LEAST_SPACE} to 10.0 um"),
    ({"space": 10.005}, f"space 10.005 um must lie from {LEAST_SPACE} to 10.0 um"),
    ({"space": 1.502}, "space 1.502 um is off the 0.005 um grid"),
    ({"space": None}, "space must be a number in um, not None"),
    ({"track_width": 0.315}, "track_width 0.315 um must lie from 0.32 to 5.0 um"),
    ({"track_width": 5.005}, "track_width 5.005 um must lie from 0.32 to 5.0 um"),
    ({"track_width": float("inf")}, "track_width must be a number in um, not inf"),
    ({"base": "vss"}, "base and bulk are both vss, and the well must stand apart from the substrate"),
    ({"bulk": "b"}, "base and bulk are both b, and the well must stand apart from the substrate"),
    ({"base": "B"}, "base must be a lower-case net name, not 'B'"),
    ({"bulk": ""}, "bulk must be a lower-case net name, not ''"),
    ({"bulk": None}, "bulk must be a lower-case net name, not None"),
    ({"devices": PAIR | {"A": "b"}}, "device A puts its emitters on b, which the well or the substrate carries"),
    ({"devices": PAIR | {"B": "vss"}}, "device B puts its emitters on vss, which the well or the substrate carries"),
    ({"devices": {"A": "e", "B": "e"}}, "devices A and B share the emitter net e, so their units cannot be told "
                                        "apart"),
    ({"devices": {}}, "devices must map capital letters to emitter nets"),
    ({"devices": [("A", "ea")]}, "devices must map capital letters to emitter nets"),
    ({"devices": PAIR | {"a": "ec"}}, "device name 'a' must be one capital letter"),
    ({"devices": PAIR | {"AB": "ec"}}, "device name 'AB' must be one capital letter"),
    ({"devices": PAIR | {1: "ec"}}, "device name 1 must be one capital letter"),
    ({"devices": PAIR | {"A": "Ea"}}, "device A must give its emitter net as a lower-case name, not 'Ea'"),
    ({"devices": PAIR | {"A": "e a"}}, "device A must give its emitter net as a lower-case name, not 'e a'"),
    ({"devices": PAIR | {"A": ("ea",)}}, "device A must give its emitter net as a lower-case name, not ('ea',)"),
    ({"rows": "BAB"}, "rows must be a list of pattern strings, not 'BAB'"),
    ({"rows": []}, "rows must be a list of pattern strings"),
    ({"rows": ["BBB", None, "BBB"]}, "rows must be a list of pattern strings"),
    ({"rows": ["BBB", "   ", "BBB"]}, "rows must be a list of pattern strings"),
    ({"rows": ["BBB", "B A", "BBB"]}, "row 'B A' holds a space, and a pnp row is one run of units"),
    ({"rows": ["BBB", "BCB", "BBB"]}, "row 'BCB' places device C, which is not declared"),
    ({"rows": ["BBB", "BaB", "BBB"]}, "row 'BaB' places device a, which is not declared"),
    ({"rows": ["BBB", "BA", "BBB"]}, "rows must be of one length, so that the dummies close a rectangle, "
                                     "not [2, 3]"),
    ({"rows": ["BAB", "BBBBB"]}, "rows must be of one length, so that the dummies close a rectangle, not [3, 5]"),
    ({"rows": ["BBB", "BBB"], "matched": []}, "device A is declared but placed in no row"),
    ({"rows": ["AB"] * 33}, "33 rows is above the largest array of 32 rows"),
    (square(21, "B") | {"dummies": 0}, "441 units is above the largest cell of 400 units"),
    ({"rows": ["A" * 21] * 20, "devices": {"A": "ea"}, "matched": [], "dummies": 0},
     "420 units is above the largest cell of 400 units"),
    (square(19), "441 units is above the largest cell of 400 units"),
    (square(17) | {"dummies": 2}, "441 units is above the largest cell of 400 units"),
    ({"matched": "AB"}, "matched must be a list of groups, not 'AB'"),
    ({"matched": [["A", "C"]]}, "matched group ['A', 'C'] names unknown device C"),
    ({"matched": [["A", "A"]]}, "matched group ['A', 'A'] names a device twice"),
    ({"matched": [["A+B", "B"]]}, "matched group ['A+B', 'B'] names a device twice"),
    ({"matched": [["A"]]}, "matched group ['A'] needs two members at least"),
    ({"matched": [[1, 2]]}, "matched group [1, 2] must be a list of device letters"),
    ({"dummies": 0}, "a matched array must be ringed by dummies, so dummies must be at least 1"),
])
def test_a_value_just_past_its_limit_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        pnp.PnpArray(**(GOOD | changes))


def test_a_missing_emitter_fails():
    with pytest.raises(TypeError, match="emitter"):
        pnp.PnpArray(**{key: value for key, value in GOOD.items() if key != "emitter"})


@pytest.mark.parametrize("rows", [["BBB ", "BAB ", "BBB "], [" BBB", " BAB", " BBB"]])
def test_a_space_at_a_rows_end_fails(rows):
    with pytest.raises(ValueError, match="holds a space"):
        pnp.PnpArray(**(GOOD | {"rows": rows})).grid()


def test_too_many_units_are_counted_with_every_dummy():
    # 20 x 20 in one ring of dummies is a 22 x 22 grid
    with pytest.raises(ValueError, match=re.escape("484 units is above the largest cell of 400 units")):
        pnp.PnpArray(**(GOOD | square(20)))


# A square core of n units with one ring spans (n + 2) x 2.18 - 1.50 um across and more along the
# columns, whose channels are taller, so its middle emitter lies span / 2 + 1.00 um from the base
# ring: 14.42 um for 11 units and 15.51 um for 12.

@pytest.mark.parametrize("side, passes", [(11, True), (12, False)])
def test_the_middle_emitter_against_the_latch_up_distance(side, passes):
    changes = square(side)
    if passes:
        span, height = pnp.PnpArray(**(GOOD | changes)).extent()
        assert min(span, height) / 2 + 1.0 == pytest.approx(14.42)
    else:
        with pytest.raises(ValueError, match=re.escape("more than 15.0 um from the base ring (LU.3)")):
            pnp.PnpArray(**(GOOD | changes))


def test_the_least_space_is_printed_as_worked_by_hand():
    assert 2 * tech.PNPID_ENCL + tech.MET1_WIDE_SPACE == pytest.approx(LEAST_SPACE)
    with pytest.raises(ValueError, match=re.escape(f"from {LEAST_SPACE} to 10.0 um")):
        pnp.PnpArray(**(GOOD | {"space": 1.275}))


@pytest.mark.parametrize("changes", [
    {"emitter": 0.68}, {"emitter": 3.4}, {"emitter": 3.40, "space": LEAST_SPACE},
    {"dummies": 0, "matched": []}, {"dummies": 2},
    {"space": LEAST_SPACE}, {"space": 10.0},
    {"track_width": 0.32}, {"track_width": 5.0},
    {"base": "nw", "bulk": "sub"},
    {"rows": ["AB"] * 32},
    {"rows": ["A" * 100] * 4, "devices": {"A": "ea"}, "matched": [], "dummies": 0},
    {"rows": ["A" * 98] * 2, "devices": {"A": "ea"}, "matched": []},
    {"rows": ["A" * 76], "devices": {"A": "ea"}, "matched": [], "dummies": 2},
])
def test_a_value_at_its_limit_is_drawn(changes):
    built = pnp.PnpArray(**(GOOD | changes))
    layout, top, _, _ = drawn(built)
    assert_emitters(layout, top, built)
    assert_own_pnpid(layout, top)


# ------------------------------------------------------------------
# Values picked as the greater or lesser, in both orders
# ------------------------------------------------------------------

@pytest.mark.parametrize("rows", [["ABC", "AAA"], ["AAA", "ABC"]])
def test_the_deepest_channel_sets_every_row_pitch_in_either_order(rows, tmp_path):
    values = {"emitter": 0.68, "rows": rows, "devices": {"A": "ea", "B": "eb", "C": "ec"}, "dummies": 0}
    built, layout, top = written(tmp_path, values)
    found = units(layout, top)
    assert placed(found) == pattern(built)

    # three tracks of 0.50 um: 0.68 + 2 x 0.40 + 3 x 0.50 + 2 x 0.28
    assert steps(sorted({box.bottom for box, _ in found})) == {to_dbu(3.54)}
    assert region(layout, top, "met2").space_check(to_dbu(tech.MET2_WIDE_SPACE)).is_empty()
    assert region(layout, top, "met1").space_check(to_dbu(tech.MET1_WIDE_SPACE)).is_empty()


@pytest.mark.parametrize("rows", [["AAB", "CBA"], ["CBA", "AAB"], ["ABC", "BCA", "CAB"]])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_every_emitter_of_a_lopsided_pattern_reaches_its_net(rows, dummies, tmp_path):
    values = {"emitter": 0.68, "rows": rows, "devices": {"A": "ea", "B": "eb", "C": "ec"}, "dummies": dummies}
    built, layout, top = written(tmp_path, values)
    found = units(layout, top)
    assert placed(found) == pattern(built)
    assert_own_pnpid(layout, top)
    assert region(layout, top, "met2").space_check(to_dbu(tech.MET2_WIDE_SPACE)).is_empty()
    assert region(layout, top, "met1").space_check(to_dbu(tech.MET1_WIDE_SPACE)).is_empty()
