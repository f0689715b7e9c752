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
    for lane in (lanes.if_lane, lanes.lo, lanes.drain, lanes.gate):
        assert mixer_layout._side(lane, -1) == (-lane[1], -lane[0])
        assert lane[0] > parts["quad"].ring.right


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
