# ==================================================================
# test_mixer_layout.py  Floorplan, wiring and ports of the mixer layout
# ==================================================================
import functools
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pangem import __main__ as command
from pangem import cells, layout, mixer_layout, params, tech
from pangem.params import ParameterError

MIXER = Path("cells/mixer")
CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}


@functools.cache
def _mixer():
    drawing, top, parts = mixer_layout.draw("mixer", cells.primitive("mixer")[0])
    return drawing, top, parts


def _copy(root, cell, parts, sizes=None):
    """The mixer under another name, its table of parts replaced and some sizes changed."""
    folder = root / cell
    folder.mkdir(parents=True)
    shutil.copy(MIXER / "mixer.sch", folder / f"{cell}.sch")
    values = params.load(MIXER / "params.py")
    values |= {"parts": parts, "sizes": values["sizes"] | (sizes or {})}
    (folder / "params.py").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return root


def _nets(drawing, top):
    """Connectivity of the flattened layout from li1 to met4, with a via3 on a top plate left out."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing, top, []))
    layers = {name: extraction.make_layer(layout.layer_index(drawing, name), name)
              for name in ("li", "met1", "met2", "met3", "met4", "mcon", "via", "via2")}
    plates = db.Region(top.begin_shapes_rec(layout.layer_index(drawing, "capm")))
    layers["via3"] = db.Region(top.begin_shapes_rec(layout.layer_index(drawing, "via3"))) - plates
    extraction.register(layers["via3"], "via3")
    for cut, (lower, upper) in CUTS.items():
        extraction.connect(layers[lower])
        extraction.connect(layers[cut], layers[lower])
        extraction.connect(layers[cut], layers[upper])
    extraction.connect(layers["met4"])
    extraction.extract_netlist()
    return extraction, layers


# ------------------------------------------------------------------
# Ports and hierarchy
# ------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_at_the_edge():
    drawing, top, _ = _mixer()
    edge = top.dbbox()
    found = set()
    for metal in mixer_layout.METALS:
        drawn = db.Region(top.shapes(layout.layer_index(drawing, metal)))
        pins = [shape.dbox for shape in top.shapes(layout.layer_index(drawing, f"{metal}_pin")).each()]
        for shape in top.shapes(layout.layer_index(drawing, f"{metal}_label")).each():
            point = shape.text.trans.disp
            box = next(box for box in pins if box.contains(db.DPoint(point.x * drawing.dbu, point.y * drawing.dbu)))
            assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, shape.text.string
            assert any(abs(a - b) < 1e-6 for a, b in ((box.left, edge.left), (box.right, edge.right),
                                                     (box.bottom, edge.bottom), (box.top, edge.top))), \
                f"{shape.text.string} at {box} is not on the edge {edge}"
            found.add(shape.text.string)
    assert found == set(mixer_layout.PORTS)


def test_the_ports_and_nets_are_those_of_the_schematic():
    found = cells.components(MIXER / "mixer.sch")
    ports = sorted(attributes["lab"] for _, _, kind, attributes in found if kind == "iopin")
    nets = {attributes["lab"] for _, _, kind, attributes in found if kind in ("iopin", "lab_pin")}
    assert sorted(mixer_layout.PORTS) == ports
    assert {net for pins in mixer_layout.ROLES.values() for net in pins.values()} <= nets


def test_the_library_cells_are_placed_once_each_under_their_own_names():
    drawing, top, parts = _mixer()
    placed = sorted(instance.cell.name for instance in top.each_inst())
    assert placed == sorted(part.cell for part in parts.values())
    assert len(set(placed)) == len(placed)
    assert sorted(cell.name for cell in drawing.each_cell()) == sorted(placed + ["mixer"])


def test_each_port_is_one_net_of_the_layout_and_joins_its_cells():
    drawing, top, parts = _mixer()
    extraction, layers = _nets(drawing, top)
    nets = {}
    for role, pins in mixer_layout.ROLES.items():
        part = parts[role]
        for pin, net in pins.items():
            found = extraction.probe_net(layers[part.metal_of(pin)], part.pin(pin).center())
            assert found is not None, f"{role} pin {pin}"
            nets.setdefault(net, set()).add((found.circuit().name, found.cluster_id))
    assert all(len(ids) == 1 for ids in nets.values()), {net: ids for net, ids in nets.items() if len(ids) > 1}
    shared = {}
    for net, ids in nets.items():
        shared.setdefault(next(iter(ids)), []).append(net)
    assert [names for names in shared.values() if len(names) > 1] == []


# ------------------------------------------------------------------
# Symmetry
# ------------------------------------------------------------------

@pytest.mark.parametrize("role", ["coupling", "degeneration", "pair", "quad", "loads"])
def test_the_column_sits_on_the_axis(role):
    _, _, parts = _mixer()
    assert parts[role].axis == pytest.approx(0.0, abs=tech.GRID)


# The quad's drain tracks lie 1.34 um apart in y, so the drains mirror outside the quad.
@pytest.mark.parametrize("left, right, outside", [("sa", "sb", None), ("da", "db", "quad")])
def test_the_source_and_drain_wires_mirror_about_the_axis(left, right, outside):
    drawing, top, parts = _mixer()
    extraction, layers = _nets(drawing, top)
    first, second = (extraction.probe_net(layers["met1"], parts["pair"].pin(pin).center()) for pin in
                     (left, right))
    mirror = db.Trans(db.Trans.M90)
    kept = db.Region(top.bbox())
    if outside:
        kept -= db.Region(parts[outside].box.enlarged(0.5, 0.5).to_itype(drawing.dbu))
    drawn = 0
    for name in ("met1", "met2", "met3", "met4", "via", "via2", "via3"):
        own = extraction.shapes_of_net(first, layers[name], False).transformed(mirror) & kept
        other = extraction.shapes_of_net(second, layers[name], False) & kept
        assert (own ^ other).is_empty(), name
        drawn += own.count()
    assert drawn > 0


def test_the_lanes_of_each_pair_of_lines_mirror():
    _, _, parts = _mixer()
    lanes = mixer_layout.Lanes(parts)
    for lane in (lanes.lo, lanes.drain, lanes.gate):
        assert mixer_layout._side(lane, -1) == (-lane[1], -lane[0])
        assert lane[0] > parts["quad"].ring.right
    # the IF lines run over the quad and the loads, inside the LO lanes
    for lane in (lanes.if_over, lanes.if_port):
        assert mixer_layout._side(lane, -1) == (-lane[1], -lane[0])
        assert 0 < lane[0] < lane[1] < lanes.lo[0]


# ------------------------------------------------------------------
# Parameter files that must fail
# ------------------------------------------------------------------

def _parts(**changes):
    table = params.load(MIXER / "params.py")["parts"] | changes
    return {role: cell for role, cell in table.items() if cell is not None}


@pytest.mark.parametrize("cell, parts, reason", [
    ("mixer_unknown_cell", _parts(quad="lo_quad_missing"),
     "part quad names cell 'lo_quad_missing', which is not a cell of the library"),
    ("mixer_missing_part", _parts(sense=None), "no cell named for part sense"),
    ("mixer_spare_part", _parts(spare="nfet_min"), "unknown part spare"),
    ("mixer_garbled_parts", "gm_pair", "parts must be a table of roles and library cells"),
])
def test_a_bad_table_of_parts_fails_clearly_and_writes_nothing(cell, parts, reason, tmp_path, capsys):
    root = _copy(tmp_path / "cells", cell, parts)
    with pytest.raises(ParameterError, match=reason.replace("(", r"\(").replace(")", r"\)")):
        cells.draw(cell, root)
    build = tmp_path / "build"
    assert command.main(["gds", cell, "--root", str(root), "--out", str(build)]) == 1
    assert reason in capsys.readouterr().err
    assert not any(path.is_file() for path in build.rglob("*"))


def test_swapped_parts_fail_on_their_sizes_and_then_on_their_pins(tmp_path, monkeypatch):
    root = _copy(tmp_path / "cells", "mixer_swapped", _parts(pair="lo_quad", quad="gm_pair"))
    with pytest.raises(ParameterError, match=r"part pair \(lo_quad\) draws gm_length as 0.15"):
        cells.draw("mixer_swapped", root)
    monkeypatch.setattr(mixer_layout, "DRAWN", {})
    with pytest.raises(ParameterError, match="mixer_swapped/params.py: cell lo_quad has no pin db, which the "
                                             "mixer's pair needs"):
        cells.draw("mixer_swapped", root)


@pytest.mark.parametrize("sizes, reason", [
    ({"gm_length": 0.25}, "part pair (gm_pair) draws gm_length as 0.3, where the block asks 0.25"),
    ({"degen_units": 12}, "part degeneration (degen_array) draws degen_units as 10, where the block asks 12"),
    ({"couple_side": 50.0}, "part coupling (couple_pair) draws couple_side as 60.0, where the block asks 50.0"),
])
def test_a_part_that_draws_other_sizes_than_the_block_fails(sizes, reason, tmp_path):
    root = _copy(tmp_path / "cells", "mixer_resized", _parts(), sizes)
    with pytest.raises(ParameterError, match=reason.replace("(", r"\(").replace(")", r"\)")):
        cells.draw("mixer_resized", root)


# ------------------------------------------------------------------
# n-well rings
# ------------------------------------------------------------------

def _wells(drawing, top):
    return db.Region(top.begin_shapes_rec(layout.layer_index(drawing, "nwell"))).merged()


def _ring_around(wells, box):
    """The n-well polygon whose hole holds the box, or None."""
    inside = db.Region(box.to_itype(tech.DBU))
    for polygon in wells.each():
        for hole in range(polygon.holes()):
            if (inside - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                return polygon
    return None


@pytest.mark.parametrize("role", mixer_layout.WELLED)
def test_each_welled_part_sits_in_a_closed_n_well_ring(role):
    drawing, top, parts = _mixer()
    ring = _ring_around(_wells(drawing, top), parts[role].ring)
    assert ring is not None, role
    width = db.Region(ring).width_check(layout.to_dbu(tech.NWELL_WIDTH) - 1)
    assert width.is_empty(), f"{role}: {width.count()} n-well edges narrower than {tech.NWELL_WIDTH} um"


def test_every_n_well_ring_is_tied_to_vdd():
    drawing, top, parts = _mixer()
    extraction, layers = _nets(drawing, top)
    vdd = extraction.probe_net(layers[parts["loads"].metal_of("vdd")], parts["loads"].pin("vdd").center())
    taps = db.Region(top.shapes(layout.layer_index(drawing, "tap"))) & _wells(drawing, top)
    assert not taps.is_empty()
    for polygon in _wells(drawing, top).each():
        tap = (taps & db.Region(polygon)).bbox()
        assert not tap.empty(), f"n-well at {polygon.bbox()} has no n tap"
        found = extraction.probe_net(layers["li"], db.DPoint(tap.left + 10, tap.center().y) * drawing.dbu)
        assert found is not None and found.cluster_id == vdd.cluster_id, f"n-well at {polygon.bbox()}"


def test_a_tap_outside_every_ring_would_be_found():
    drawing, top, parts = _mixer()
    wells = _wells(drawing, top)
    outside = parts["quad"].ring.moved(0, parts["quad"].ring.height() + 500.0)
    assert _ring_around(wells, outside) is None
    assert _ring_around(db.Region(), parts["quad"].ring) is None


@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 2, 1), (1, 5, 3, 6), True), ((1, 5, 3, 6), (0, 0, 2, 1), True),
    ((0, 0, 2, 1), (2.5, 0, 4, 1), False), ((2.5, 0, 4, 1), (0, 0, 2, 1), False),
])
def test_boxes_overlap_in_x_in_either_order(first, second, expected):
    assert mixer_layout._overlap(first, second, 0) is expected


def test_a_gap_between_rings_filled_with_metal_has_no_link(tmp_path):
    drawing = db.Layout()
    drawing.dbu = tech.DBU
    wiring = mixer_layout.Wiring(drawing, drawing.create_cell("probe"))
    first, second = (10.0, 0.0, 20.0, 5.0), (10.0, 8.0, 20.0, 13.0)
    blocked = db.Region(db.DBox(0, 0, 30, 13).to_itype(tech.DBU))
    with pytest.raises(ValueError, match="no free met1 between the tap rings"):
        mixer_layout._link(wiring, first, second, blocked, column=False)
    mixer_layout._link(wiring, first, second, db.Region(), column=False)
    drawn = db.Region(wiring.top.shapes(layout.layer_index(drawing, "met1")))
    assert drawn.bbox().to_dtype(tech.DBU).height() == pytest.approx(3.0 + 2 * mixer_layout.RING_WIDTH)


# ------------------------------------------------------------------
# IF lines over the quad
# ------------------------------------------------------------------

def _crossing(drawing, parts, extraction, layers, output, lo):
    """Area in um2 where the IF net's met4 lies over the LO net's met2 and met3 in the quad."""
    quad = parts["quad"]
    net = extraction.probe_net(layers["met2"], quad.pin(output).center())
    lo_net = extraction.probe_net(layers["met2"], quad.pin(lo).center())
    inside = db.Region(quad.box.to_itype(drawing.dbu))
    under = db.Region()
    for name in ("met2", "met3"):
        under += extraction.shapes_of_net(lo_net, layers[name], True)
    return (extraction.shapes_of_net(net, layers["met4"], True).merged() & under.merged() & inside).area() \
        * drawing.dbu ** 2


@pytest.mark.parametrize("lo", ["lo_p", "lo_n"])
def test_each_lo_line_lies_alike_under_both_if_lines(lo):
    drawing, top, parts = _mixer()
    extraction, layers = _nets(drawing, top)
    under_p, under_n = (_crossing(drawing, parts, extraction, layers, output, lo) for output in ("if_p", "if_n"))
    assert under_p > 0 and under_p == pytest.approx(under_n)


def test_the_if_lines_mirror_about_the_axis_over_the_quad():
    _, _, parts = _mixer()
    lanes = mixer_layout.Lanes(parts)
    assert mixer_layout._side(lanes.if_over, -1) == (-lanes.if_over[1], -lanes.if_over[0])
    assert lanes.if_over[1] < parts["quad"].ring.right and lanes.if_port[1] < lanes.lo[0]


def test_an_if_line_that_misses_the_loads_track_fails(monkeypatch):
    monkeypatch.setattr(mixer_layout, "IF_OVER", (1.5, 2.5))
    with pytest.raises(ParameterError, match="the if_n line over the quad at .* misses the loads' if_n track"):
        mixer_layout.draw("mixer", cells.primitive("mixer")[0])
