# ==================================================================
# test_capacitor.py  cap_mim_m3_1 arrays against hand calculation
# ==================================================================
import math
import re

import klayout.db as db
import pytest

from pangem import cells, layout as drawing, tech
from pangem.layout import to_dbu
from pangem.primitives import capacitor, guard_ring

from drawn import region
from test_build import _dates
from test_resistor import build_twice, centroid, net_at, schematics, traced

# width, length, rows and units of each device, worked by hand
EXPECTED = {
    "couple_pair":  (60.0, 30.0, 2, {"A": 2, "B": 2}),
    "decouple_cap": (20.0, 20.0, 1, {"A": 1}),
    "cap_small":    (5.0,  5.0,  2, {"A": 2, "B": 2}),
    "cap_large":    (40.0, 40.0, 2, {"A": 4, "B": 4}),
}

# capm.2b between bottom plates, each 0.30 um around its top plate
LEAST_SPACE = 1.8

METALS = ("met1", "met2", "met3", "met4")
JOINS = [("capm", "via3_top"), ("via3_top", "met4"), ("met3", "via3_bottom"), ("via3_bottom", "met4"),
         ("met3", "via2"), ("via2", "met2"), ("met2", "via"), ("via", "met1")]


# ------------------------------------------------------------------
# Reading the drawing back
# ------------------------------------------------------------------

def conductors(layout, top):
    """Wiring layers, with via3 split into the cuts on the top plate and those on met3."""
    found = {name: region(layout, top, name) for name in ("capm", "via3", "met3", "met4", "via2", "met2", "via",
                                                          "met1")}
    cuts = found.pop("via3")
    return found | {"via3_top": cuts & found["capm"], "via3_bottom": cuts - found["capm"]}


def plates(layout, top, built):
    """Each drawn top plate with its device letter, found from the nets its two plates reach.

    The top plate's net is traced from capm and the bottom plate's from the met3 under it, and never
    from the order of the plates, so a unit placed or wired in the wrong spot fails here.
    """
    layers = conductors(layout, top)
    extractor = traced(layout, top, layers, JOINS, METALS)
    letters = {tuple(nets): letter for letter, nets in built.devices.items()}
    found = []
    for plate in layers["capm"].each():
        box = plate.bbox()
        x, y = (box.left + box.right) // 2, (box.bottom + box.top) // 2
        nets = (net_at(extractor, layers["capm"], x, y), net_at(extractor, layers["met3"], x, y))
        assert nets in letters, f"plate at {box} joins {nets}"
        found.append((box, letters[nets]))
    return found


def drawn(built):
    layout = drawing.new_layout()
    top, hole, _, pins = capacitor.draw(layout, built, "capacitor")
    return layout, top, hole, pins


def assert_plates(layout, top, built):
    capm, met3 = region(layout, top, "capm"), region(layout, top, "met3")
    assert capm.count() == sum(len(row.strip()) for row in built.rows)
    for plate in capm.each():
        assert plate.is_box()
        assert (plate.bbox().width(), plate.bbox().height()) == (to_dbu(built.width), to_dbu(built.length))
    assert (capm.sized(to_dbu(tech.MET3_CAPM_ENCL)) - met3).is_empty()


# ------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------

def test_the_cells_worked_by_hand_are_capacitor_cells_of_the_library():
    # A cell added to the library needs no hand figures here; those below are for the cells named.
    found = [cell for cell in cells.library() if cells.primitive(cell)[1]["primitive"] == "capacitor"]
    assert set(EXPECTED) <= set(found)


@pytest.mark.parametrize("cell", EXPECTED)
def test_top_plates_are_the_units_at_the_drawn_size(cell):
    width, length, _, counts = EXPECTED[cell]
    layout, top = cells.draw(cell)
    capm = region(layout, top, "capm")
    assert capm.count() == sum(counts.values())
    for plate in capm.each():
        assert plate.is_box()
        assert (plate.bbox().width(), plate.bbox().height()) == (to_dbu(width), to_dbu(length))


@pytest.mark.parametrize("cell", EXPECTED)
def test_bottom_plates_enclose_the_top_plates_and_their_cuts(cell):
    layout, top = cells.draw(cell)
    capm, met3, via3 = region(layout, top, "capm"), region(layout, top, "met3"), region(layout, top, "via3")
    assert (capm.sized(to_dbu(tech.MET3_CAPM_ENCL)) - met3).is_empty()
    assert (via3.interacting(capm) - via3.inside(capm)).is_empty()
    assert ((via3 & capm).sized(to_dbu(tech.CAPM_VIA3_ENCL)) - capm).is_empty()
    assert not (via3 & capm).is_empty()


@pytest.mark.parametrize("cell", EXPECTED)
def test_each_plate_reaches_the_nets_of_its_device(cell):
    counts = EXPECTED[cell][3]
    built, _ = cells.primitive(cell)
    layout, top = cells.draw(cell)
    found = plates(layout, top, built)
    for letter, count in counts.items():
        assert sum(1 for _, name in found if name == letter) == count


@pytest.mark.parametrize("cell", EXPECTED)
def test_netlist_sizes_agree_with_the_parameter_file(cell):
    width, length, _, counts = EXPECTED[cell]
    built, values = cells.primitive(cell)
    sizes = cells.sizes(built)
    assert sizes == {"width": width, "length": length, **{f"{letter}_units": count for letter, count in counts.items()}}
    assert (sizes["width"], sizes["length"]) == (values["width"], values["length"])


def test_each_coupling_capacitor_is_the_mixers_sixty_micron_square():
    built, _ = cells.primitive("couple_pair")
    assert cells.sizes(built) == {"width": 60.0, "length": 30.0, "A_units": 2, "B_units": 2}
    assert built.area("A") == built.area("B") == pytest.approx(60.0 * 60.0)


@pytest.mark.parametrize("cell", EXPECTED)
def test_the_schematic_holds_the_devices_of_the_parameter_file(cell):
    built, _ = cells.primitive(cell)
    devices, ports = schematics().CAPACITORS[cell]
    wanted = [(top, bottom, f"{letter}_units") for letter, (top, bottom) in built.devices.items()]
    assert sorted(device[1:] for device in devices) == sorted(wanted)
    assert set(ports) == {net for nets in built.devices.values() for net in nets} | {built.bulk}
    assert all(units in cells.sizes(built) for _, _, _, units in devices)


@pytest.mark.parametrize("cell", ["couple_pair", "cap_small", "cap_large"])
def test_matched_members_share_one_centroid(cell):
    built, _ = cells.primitive(cell)
    assert built.matched
    layout, top = cells.draw(cell)
    found = plates(layout, top, built)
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

PAIR = {"A": ("ta", "ba"), "B": ("tb", "bb")}
GOOD = {"width": 5.0, "length": 5.0, "rows": ["AB", "BA"], "devices": PAIR, "matched": [["A", "B"]]}


@pytest.mark.parametrize("changes, message", [
    ({"width": 0.99}, "width 0.99 um is below the kit's least MiM side 1.0 um (capm.1)"),
    ({"length": 0.99}, "length 0.99 um is below the kit's least MiM side 1.0 um (capm.1)"),
    ({"width": 0.995, "length": 1.0}, "width 0.995 um is below the kit's least MiM side 1.0 um (capm.1)"),
    ({"width": 1.0, "length": 0.995}, "length 0.995 um is below the kit's least MiM side 1.0 um (capm.1)"),
    ({"width": 5.002}, "width 5.002 um is off the 0.005 um grid"),
    ({"length": 5.002}, "length 5.002 um is off the 0.005 um grid"),
    ({"width": 100.005}, "width 100.005 um must lie from 1.0 to 100.0 um"),
    ({"length": 100.005}, "length 100.005 um must lie from 1.0 to 100.0 um"),
    ({"width": "5.0"}, "width must be a number in um, not '5.0'"),
    ({"length": float("nan")}, "length must be a number in um, not nan"),
    ({"space": 1.795}, "space 1.795 um must lie from"),
    ({"space": 20.005}, "space 20.005 um must lie from"),
    ({"track_width": 0.375}, "track_width 0.375 um must lie from 0.38 to 10.0 um"),
    ({"track_width": 10.005}, "track_width 10.005 um must lie from 0.38 to 10.0 um"),
    ({"track_width": {"ta": 1.0}}, "track_width must be a number in um"),
    ({"bulk": "VSS"}, "bulk must be a lower-case net name, not 'VSS'"),
    ({"rows": "ABBA"}, "rows must be a list of pattern strings, not 'ABBA'"),
    ({"rows": []}, "rows must be a list of pattern strings"),
    ({"rows": ["AB", None]}, "rows must be a list of pattern strings"),
    ({"rows": ["A B", "BA"]}, "row 'A B' holds a space, and a capacitor row is one run of units"),
    ({"rows": ["Ab", "BA"]}, "row 'Ab' places device b, which is not declared"),
    ({"rows": ["AC", "CA"]}, "row 'AC' places device C, which is not declared"),
    ({"rows": ["AA"], "matched": []}, "device B is declared but placed in no row"),
    ({"width": 5.005, "rows": ["AB", "ABA"]}, "row 'AB' cannot be centred on the 0.005 um grid"),
    ({"rows": ["AB"] * 17}, "17 rows is above the largest array of 16 rows"),
    ({"width": 1.0, "length": 1.0, "rows": ["AB" * 128 + "A"]}, "257 units is above the largest cell of 256 units"),
    ({"devices": []}, "devices must map capital letters to (top, bottom)"),
    ({"devices": {"a": ("ta", "ba")}}, "device name 'a' must be one capital letter"),
    ({"devices": PAIR | {"A": ("ta", "ta")}}, "device A must give (top, bottom) as two lower-case net names"),
    ({"devices": PAIR | {"A": ("ta", "ba", "ca")}}, "device A must give (top, bottom) as two lower-case net names"),
    ({"devices": PAIR | {"A": ("Ta", "ba")}}, "device A must give (top, bottom) as two lower-case net names"),
    ({"devices": PAIR | {"B": ("ba", "bb")}}, "net ba is both a top and a bottom plate, so it must be joined "
                                              "outside the array"),
    ({"devices": PAIR | {"B": ("tb", "ta")}}, "net ta is both a top and a bottom plate"),
    ({"matched": "AB"}, "matched must be a list of groups, not 'AB'"),
    ({"matched": [["A", "C"]]}, "matched group ['A', 'C'] names unknown device C"),
    ({"matched": [["A", "A"]]}, "matched group ['A', 'A'] names a device twice"),
    ({"matched": [["A+B", "B"]]}, "matched group ['A+B', 'B'] names a device twice"),
    ({"matched": [["A"]]}, "matched group ['A'] needs two members at least"),
    ({"matched": [[1, 2]]}, "matched group [1, 2] must be a list of device letters"),
])
def test_a_value_just_past_its_limit_fails(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        capacitor.CapacitorArray(**(GOOD | changes))


def test_the_least_space_is_printed_as_worked_by_hand():
    with pytest.raises(ValueError, match=re.escape(f"from {LEAST_SPACE} to 20.0 um")):
        capacitor.CapacitorArray(**(GOOD | {"space": 1.795}))


@pytest.mark.parametrize("changes", [
    {"width": 1.0}, {"length": 1.0}, {"width": 1.0, "length": 1.0}, {"width": 100.0}, {"length": 100.0},
    {"width": 1.0, "length": 7.5}, {"width": 7.5, "length": 1.0},
    {"space": LEAST_SPACE}, {"space": 20.0}, {"track_width": 0.38}, {"track_width": 10.0},
    {"rows": ["AB", "BA"] * 8}, {"width": 1.0, "length": 1.0, "rows": ["AB" * 128]},
    {"devices": PAIR | {"B": ("ta", "bb")}, "matched": []},
    {"devices": PAIR | {"B": ("tb", "ba")}, "matched": []},
    {"devices": {"A": ("ta", "vss"), "B": ("tb", "vss")}},
    {"devices": {"A": ("vss", "ba"), "B": ("tb", "bb")}},
])
def test_a_value_at_its_limit_is_drawn(changes):
    built = capacitor.CapacitorArray(**(GOOD | changes))
    layout, top, _, _ = drawn(built)
    assert_plates(layout, top, built)


# ------------------------------------------------------------------
# Values picked as the greater or lesser, in both orders
# ------------------------------------------------------------------

@pytest.mark.parametrize("rows", [["ABBA", "AB"], ["AB", "ABBA"]])
def test_the_widest_row_sets_the_axis_in_either_order(rows):
    built = capacitor.CapacitorArray(**(GOOD | {"rows": rows, "matched": []}))
    layout, top, _, _ = drawn(built)
    capm = region(layout, top, "capm")
    lines = {}
    for plate in capm.each():
        lines.setdefault(plate.bbox().bottom, db.Region()).insert(plate)
    narrow, wide = sorted((shapes.bbox() for shapes in lines.values()), key=lambda box: box.width())
    assert wide.width() - narrow.width() == 2 * to_dbu(built.pitch)
    assert narrow.center().x == wide.center().x
    assert capm.bbox().width() == wide.width()


@pytest.mark.parametrize("plate", ["capm", "met3"])
def test_a_plate_on_the_bulk_lands_on_the_ring(plate):
    nets = {"capm": ("vss", "ba"), "met3": ("ta", "vss")}[plate]
    built = capacitor.CapacitorArray(**(GOOD | {"devices": PAIR | {"A": nets}}))
    layout, top, hole, _ = drawn(built)
    guard_ring.draw(layout, top, hole, net=built.bulk, diffusion=())

    layers = conductors(layout, top)
    extractor = traced(layout, top, layers, JOINS, METALS)
    ring = net_at(extractor, layers["met1"], to_dbu(hole[0] - guard_ring.RING_WIDTH / 2),
                  to_dbu((hole[1] + hole[3]) / 2))
    centres = [shape.bbox().center() for shape in layers["capm"].each()]
    landed = [centre for centre in centres if net_at(extractor, layers[plate], centre.x, centre.y) == ring]
    assert ring is not None
    assert len(landed) == built.units("A")
