# ==================================================================
# checker.py  Layout invariants of matched devices and guard rings
# ==================================================================
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells, network, tech
from .layout import layer_index
from .params import ParameterError
from .primitives import array, capacitor, nfet, pnp, resistor


class CheckError(Exception):
    """An invariant that cannot be evaluated."""


@dataclass
class Channel:
    x: float                 # centre, um
    y: float
    area: float              # um2
    gate: str
    ends: frozenset          # the nets on both sides of the gate
    island: int              # which diffusion row
    inside: bool = False     # in the hole of a closed p-tap ring on the bulk net

    @property
    def dummy(self):
        return self.ends == frozenset({self.gate})

    @property
    def key(self):
        return self.gate, self.ends

    @property
    def row(self):
        return self.island


@dataclass
class Body:
    x: float                 # centre, um
    y: float
    area: float              # um2
    ends: frozenset          # the nets of its two heads
    row: int                 # which y span
    dummy: bool = False      # both heads on the bulk net

    @property
    def key(self):
        return self.ends


@dataclass
class Plate:
    x: float                 # centre, um
    y: float
    area: float              # um2
    top: str
    bottom: str
    dummy = False

    @property
    def key(self):
        return self.top, self.bottom


@dataclass
class Emitter:
    x: float                 # centre, um
    y: float
    area: float              # um2
    net: str
    row: int                 # on the unit grid, from the bottom
    column: int              # from the left
    dummy: bool = False      # on the base net

    @property
    def key(self):
        return frozenset({self.net})


# ------------------------------------------------------------------
# Declarations from the parameter file
# ------------------------------------------------------------------

@dataclass
class Declared:
    devices: dict            # letter to (drain, gate, source)
    matched: list            # groups of members, each member a set of letters
    rf: list
    bulk: str
    dummies: bool            # whether the rows are closed by dummies
    gate_resistance: list = field(default_factory=list)   # letters held to the gate-resistance limit
    kind: str = "transistor"                              # or resistor, capacitor, pnp
    base: str = ""                                        # the n-well of a pnp array


def declared(cell, root=cells.CELLS):
    """What the parameter file declares, already checked when the file was read."""
    built, values = cells.primitive(cell, root)
    if isinstance(built, nfet.NfetUnit):
        return Declared({"M": ("d", "g", "s")}, [], ["M"], "b", built.dummies > 0)
    if isinstance(built, array.MatchedArray):
        return Declared(dict(built.devices), [list(group) for group in built.matched], list(built.rf),
                        built.bulk, True, list(built.gate_resistance))

    # A matched resistor array is held to its dummies even where the file asks for none.
    if isinstance(built, resistor.ResistorArray):
        return Declared({letter: tuple(nets) for letter, nets in built.devices.items()},
                        [list(group) for group in built.matched], [], built.bulk,
                        built.dummies > 0 or bool(built.matched), kind="resistor")
    if isinstance(built, capacitor.CapacitorArray):
        return Declared({letter: tuple(nets) for letter, nets in built.devices.items()},
                        [list(group) for group in built.matched], [], built.bulk, False, kind="capacitor")
    if isinstance(built, pnp.PnpArray):
        return Declared(dict(built.devices), [list(group) for group in built.matched], [], built.bulk,
                        built.dummies > 0 or bool(built.matched), kind="pnp", base=built.base)
    raise ParameterError(f"{cells.parameter_file(cell, root)}: a block has no layout to check yet")


def finite_positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


# Sections and keys of the locked invariants file
INVARIANT_KEYS = {
    "centroid":        ("tolerance_um",),
    "lo_routes":       ("max_capacitance_mismatch_pct",),
    "gate_resistance": ("max_ohm",),
    "current_density": ("li1_ma_per_um", "met1_ma_per_um", "met2_ma_per_um", "met3_ma_per_um", "met4_ma_per_um",
                        "met5_ma_per_um", "mcon_ma_per_cut", "via_ma_per_cut", "via2_ma_per_cut",
                        "via3_ma_per_cut", "via4_ma_per_cut"),
}

# A unit slip upward loosens a check unseen, while one downward only tightens it, so the limits that the
# checker reads are bounded above. A centroid tolerance is a few grids of 0.005 um, and a gate resistance
# limit some tens of ohms, so 5 nm written as 5 or 20 ohm written in milliohms fails.
MAX_CENTROID_UM = 0.1
MAX_GATE_OHM    = 1000.0


def limits(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: invariants file is missing")
    try:
        values = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: garbled invariants file: {error}") from None

    for section, table in values.items():
        if section not in INVARIANT_KEYS:
            where = f"section [{section}]" if isinstance(table, dict) else f"key {section} outside any section"
            raise CheckError(f"{path}: garbled invariants file: unknown {where}")
        if not isinstance(table, dict):
            raise CheckError(f"{path}: garbled invariants file: {section} must be a section, not {table!r}")
        unknown = [key for key in table if key not in INVARIANT_KEYS[section]]
        if unknown:
            raise CheckError(f"{path}: garbled invariants file: unknown key {', '.join(unknown)} in [{section}]")
        for key, value in table.items():
            if not finite_positive(value):
                raise CheckError(f"{path}: {section} {key} must be a finite positive number, not {value!r}")

    tolerance = values.get("centroid", {}).get("tolerance_um")
    if tolerance is None:
        raise CheckError(f"{path}: invariants file gives no centroid tolerance_um")
    if tolerance > MAX_CENTROID_UM:
        raise CheckError(f"{path}: centroid tolerance_um must be at most {MAX_CENTROID_UM:g} um, not {tolerance}")
    gate_ohm = values.get("gate_resistance", {}).get("max_ohm")
    if gate_ohm is None:
        raise CheckError(f"{path}: invariants file gives no gate_resistance max_ohm")
    if gate_ohm > MAX_GATE_OHM:
        raise CheckError(f"{path}: gate_resistance max_ohm must be at most {MAX_GATE_OHM:g} ohm, not {gate_ohm}")
    return {"centroid_um": float(tolerance), "gate_ohm": float(gate_ohm)}


# ------------------------------------------------------------------
# Extraction from the GDS
# ------------------------------------------------------------------

def read(gds, cell):
    """The layout of a GDS file and its cell of the given name."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable layout: {error}") from None
    if not layout.has_cell(cell):
        raise CheckError(f"{gds}: no cell named {cell}")
    return layout, layout.cell(cell)


def prober(extraction):
    """A function giving the name of the net under a point of a region, or None."""
    def net_at(region, x, y):
        net = extraction.probe_net(region, db.Point(x, y))
        if net is None:
            return None
        return net.name or net.expanded_name()
    return net_at


def where(point):
    return f"({point.x * tech.DBU:.3f}, {point.y * tech.DBU:.3f})"


def extract(gds, cell, bulk):
    """Every gate channel of the cell with its nets, diffusion row and ring."""
    gds = Path(gds)
    layout, top = read(gds, cell)

    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # met3 carries the bridge of a crossed array's gate tracks
    layers = {name: extraction.make_layer(layer_index(layout, name), name)
              for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")}
    sd = layers["diff"] - layers["poly"]
    extraction.register(sd, "sd")
    for lower, cut, upper in (("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")):
        extraction.connect(layers[lower], layers[cut])
        extraction.connect(layers[cut], layers[upper])
    for name in ("poly", "tap", "li"):
        extraction.connect(layers[name], layers["licon"])
    extraction.connect(sd, layers["licon"])
    for name in ("tap", "poly", "li", "met1", "met2", "met3"):
        extraction.connect(layers[name])
    extraction.connect(sd)
    for metal in ("li", "met1", "met2"):
        texts = extraction.make_text_layer(layer_index(layout, f"{metal}_label"), f"{metal}_text")
        extraction.connect(layers[metal], texts)
    extraction.extract_netlist()

    def net_at(layer, x, y):
        net = extraction.probe_net(layers[layer] if layer != "sd" else sd, db.Point(x, y))
        if net is None:
            return None
        return net.name or net.expanded_name()

    diff = db.Region(top.begin_shapes_rec(layer_index(layout, "diff"))).merged()
    poly = db.Region(top.begin_shapes_rec(layer_index(layout, "poly"))).merged()
    islands = list(diff.each())
    rings = _rings(layout, top, net_at, bulk)

    channels = []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        centre = box.center()

        # Sides and row are probed from the gate's bounding box, so any other shape is refused.
        if not gate.is_box():
            raise CheckError(f"{gds}: gate at ({centre.x * tech.DBU:.3f}, {centre.y * tech.DBU:.3f}) "
                             f"is not a rectangle")
        sides = [net_at("sd", box.left - 5, centre.y), net_at("sd", box.right + 5, centre.y)]
        if None in sides:
            sides = [net_at("sd", centre.x, box.bottom - 5), net_at("sd", centre.x, box.top + 5)]
        if None in sides:
            raise CheckError(f"{gds}: gate at ({centre.x * tech.DBU:.3f}, {centre.y * tech.DBU:.3f}) "
                             f"has no diffusion on two opposite sides")
        island = next(index for index, shape in enumerate(islands) if shape.inside(centre))
        inside = any(hole.inside(centre) for hole in rings)
        channels.append(Channel(centre.x * tech.DBU, centre.y * tech.DBU, gate.area() * tech.DBU ** 2,
                                net_at("poly", centre.x, centre.y), frozenset(sides), island, inside))
    if not channels:
        raise CheckError(f"{gds}: no device found in {cell}")
    return channels


def _rings(layout, top, net_at, bulk):
    """Holes of the closed p-tap rings that are on the bulk net."""
    tap = db.Region(top.begin_shapes_rec(layer_index(layout, "tap")))
    implant = db.Region(top.begin_shapes_rec(layer_index(layout, "psdm")))
    holes = []
    for ring in (tap & implant).merged().each():
        if ring.holes() == 0:
            continue
        edge = next(ring.each_edge())
        probe = edge.p1 + (edge.p2 - edge.p1) * 0.5
        normal = db.Vector(-(edge.p2.y - edge.p1.y), edge.p2.x - edge.p1.x)
        length = math.hypot(normal.x, normal.y)
        step = db.Vector(int(round(normal.x / length * 5)), int(round(normal.y / length * 5)))
        for candidate in (probe + step, probe - step):
            if ring.inside(candidate):
                if net_at("tap", candidate.x, candidate.y) == bulk:
                    holes.extend(db.Polygon(list(ring.each_point_hole(index))) for index in range(ring.holes()))
                break
    return holes


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer_index(layout, name))).merged()


PASSIVE_LAYERS = ("poly", "polyres", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "capm",
                  "via3", "met4")


def passive_nets(layout, top):
    """The extracted nets of a resistor or capacitor cell, its layers by name and a probe."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extraction.make_layer(layer_index(layout, name), name) for name in PASSIVE_LAYERS}

    # Heads are the poly outside the marker, so that each body parts its unit into two nets.
    layers["heads"] = layers["poly"] - layers["polyres"]
    extraction.register(layers["heads"], "heads")

    # A via3 on a top plate lands on capm, and one off it on met3.
    layers["plate_cuts"] = layers["via3"].overlapping(layers["capm"])
    layers["metal_cuts"] = layers["via3"].not_overlapping(layers["capm"])
    extraction.register(layers["plate_cuts"], "plate_cuts")
    extraction.register(layers["metal_cuts"], "metal_cuts")

    for lower, cut, upper in (("heads", "licon", "li"), ("tap", "licon", "li"), ("li", "mcon", "met1"),
                              ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "metal_cuts", "met4"),
                              ("capm", "plate_cuts", "met4")):
        extraction.connect(layers[lower], layers[cut])
        extraction.connect(layers[cut], layers[upper])
    for name in ("heads", "tap", "li", "met1", "met2", "met3", "capm", "met4"):
        extraction.connect(layers[name])
    for metal in ("li", "met1", "met2", "met3", "met4"):
        texts = extraction.make_text_layer(layer_index(layout, f"{metal}_label"), f"{metal}_text")
        extraction.connect(layers[metal], texts)
    extraction.extract_netlist()
    return layers, prober(extraction)


def extract_resistors(gds, cell, bulk):
    """Every res_high_po body of the cell with the nets of its two heads and its row."""
    gds = Path(gds)
    layout, top = read(gds, cell)
    layers, net_at = passive_nets(layout, top)
    heads = layers["heads"]

    found = []
    for body in (flat(layout, top, "poly") & flat(layout, top, "polyres")).merged().each():
        box = body.bbox()
        centre = box.center()

        # Heads are probed from the body's bounding box, so any other shape is refused.
        if not body.is_box():
            raise CheckError(f"{gds}: resistor body at {where(centre)} is not a rectangle")
        ends = [net_at(heads, centre.x, box.bottom - 5), net_at(heads, centre.x, box.top + 5)]
        if None in ends:
            ends = [net_at(heads, box.left - 5, centre.y), net_at(heads, box.right + 5, centre.y)]
        if None in ends:
            raise CheckError(f"{gds}: resistor body at {where(centre)} has no poly head at two opposite ends")
        found.append((box, body.area(), frozenset(ends)))
    if not found:
        raise CheckError(f"{gds}: no resistor body found in {cell}")

    spans = sorted({(box.bottom, box.top) for box, _, _ in found})
    return [Body(box.center().x * tech.DBU, box.center().y * tech.DBU, area * tech.DBU ** 2, ends,
                 spans.index((box.bottom, box.top)), ends == frozenset({bulk}))
            for box, area, ends in found]


def extract_capacitors(gds, cell, bulk):
    """Every MiM top plate of the cell with the nets of both its plates."""
    gds = Path(gds)
    layout, top = read(gds, cell)
    layers, net_at = passive_nets(layout, top)

    cuts = flat(layout, top, "via3")
    plates = []
    for plate in flat(layout, top, "capm").each():
        box = plate.bbox()
        centre = box.center()
        if not plate.is_box():
            raise CheckError(f"{gds}: top plate at {where(centre)} is not a rectangle")
        if (cuts & db.Region(plate)).is_empty():
            raise CheckError(f"{gds}: top plate at {where(centre)} has no via3 on it")
        bottom = net_at(layers["met3"], centre.x, centre.y)
        if bottom is None:
            raise CheckError(f"{gds}: top plate at {where(centre)} has no met3 bottom plate under its centre")
        plates.append(Plate(centre.x * tech.DBU, centre.y * tech.DBU, plate.area() * tech.DBU ** 2,
                            net_at(layers["capm"], centre.x, centre.y), bottom))
    if not plates:
        raise CheckError(f"{gds}: no top plate found in {cell}")
    return plates


PNP_LAYERS = ("diff", "psdm", "nwell", "tap", "licon", "li", "mcon", "met1", "via", "met2")


def extract_pnps(gds, cell, base):
    """Every pnp_05v5 emitter of the cell with its net and its place on the unit grid."""
    gds = Path(gds)
    layout, top = read(gds, cell)

    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extraction.make_layer(layer_index(layout, name), name) for name in PNP_LAYERS}
    layers["emitters"] = layers["diff"] & layers["psdm"] & layers["nwell"]
    extraction.register(layers["emitters"], "emitters")
    for lower, cut, upper in (("emitters", "licon", "li"), ("tap", "licon", "li"), ("li", "mcon", "met1"),
                              ("met1", "via", "met2")):
        extraction.connect(layers[lower], layers[cut])
        extraction.connect(layers[cut], layers[upper])
    for name in ("emitters", "tap", "li", "met1", "met2"):
        extraction.connect(layers[name])
    for metal in ("li", "met1", "met2"):
        texts = extraction.make_text_layer(layer_index(layout, f"{metal}_label"), f"{metal}_text")
        extraction.connect(layers[metal], texts)
    extraction.extract_netlist()

    markers = flat(layout, top, "pnpid")
    contacts = flat(layout, top, "licon")
    found = []
    candidates = flat(layout, top, "diff") & flat(layout, top, "psdm") & flat(layout, top, "nwell")
    for emitter in candidates.merged().each():
        box = emitter.bbox()
        centre = box.center()

        # The net is probed at the centre and the grid is taken from the box, so any other shape is refused.
        if not emitter.is_box():
            raise CheckError(f"{gds}: emitter at {where(centre)} is not a rectangle")
        if not (db.Region(emitter) - markers).is_empty():
            raise CheckError(f"{gds}: p diffusion at {where(centre)} in the n-well has no pnpid marker around it")
        if (contacts & db.Region(emitter)).is_empty():
            raise CheckError(f"{gds}: emitter at {where(centre)} has no contact")
        net = extraction.probe_net(layers["emitters"], centre)
        if net is None or not net.name:
            raise CheckError(f"{gds}: emitter at {where(centre)} reaches no labelled net")
        found.append((box, emitter.area(), net.name))
    if not found:
        raise CheckError(f"{gds}: no pnp emitter found in {cell}")

    # Emitters never overlap, so centres nearer than half the smallest side lie on one grid line.
    gap = min(min(box.width(), box.height()) for box, _, _ in found) / 2
    rows = grid_lines([box.center().y for box, _, _ in found], gap)
    columns = grid_lines([box.center().x for box, _, _ in found], gap)
    return [Emitter((box.left + box.right) / 2 * tech.DBU, (box.bottom + box.top) / 2 * tech.DBU,
                    area * tech.DBU ** 2, net, rows[box.center().y], columns[box.center().x], net == base)
            for box, area, net in found]


def grid_lines(values, gap):
    """The line of each value from the lowest, a new line where values part by more than gap."""
    lines, line, previous = {}, -1, None
    for value in sorted(set(values)):
        if previous is None or value - previous > gap:
            line += 1
        lines[value] = line
        previous = value
    return lines


EXTRACTORS = {"transistor": extract, "resistor": extract_resistors, "capacitor": extract_capacitors,
              "pnp": extract_pnps}


# ------------------------------------------------------------------
# Invariants, each returning (passed, figure line)
# ------------------------------------------------------------------

def terminals(nets):
    drain, gate, source = nets
    return gate, frozenset({drain, source})


NOUNS = {"transistor": "gate", "resistor": "unit", "capacitor": "unit", "pnp": "unit"}


def keys(nets, kind="transistor"):
    """The nets that tell apart the units of a declared device, one key a unit of a chain."""
    if kind == "resistor":
        return [frozenset(pair) for pair in zip(nets, nets[1:])]
    if kind == "capacitor":
        return [tuple(nets)]
    if kind == "pnp":
        return [frozenset({nets})]
    return [terminals(nets)]


def members_of(units, devices, member, kind="transistor"):
    """The gates or units of a member's devices, dummies excluded."""
    wanted = {key: letter for letter in sorted(member) for key in keys(devices[letter], kind)}

    # Units are told apart by their nets only, so a device on the same nets as another is refused.
    twins = sorted(letter for letter in devices
                   if letter not in member and any(key in wanted for key in keys(devices[letter], kind)))
    if twins:
        raise CheckError(f"{'+'.join(sorted(member))} is on the same nets as {', '.join(twins)}, "
                         f"so their {NOUNS[kind]}s cannot be told apart")
    found = [unit for unit in units if not unit.dummy and unit.key in wanted]

    # An open link of a chain would shift its centroid unseen, so every link of a passive is needed.
    if kind != "transistor":
        for key, letter in wanted.items():
            if not any(unit.key == key for unit in found):
                raise CheckError(f"no unit of {letter} on {' and '.join(sorted(key))} found in the layout")
    return found


def centroid(channels):
    area = sum(channel.area for channel in channels)
    return (sum(channel.x * channel.area for channel in channels) / area,
            sum(channel.y * channel.area for channel in channels) / area)


def centroid_offsets(channels, devices, groups, kind="transistor"):
    """The largest distance between member centroids of each group, in um."""
    offsets = []
    for group in groups:
        points = []
        for member in group:
            found = members_of(channels, devices, member, kind)
            if not found:
                raise CheckError(f"no {NOUNS[kind]} of {'+'.join(sorted(member))} found in the layout")
            points.append(centroid(found))
        spread = max(math.dist(first, second) for first in points for second in points)
        offsets.append((" | ".join("+".join(sorted(member)) for member in group), spread))
    return offsets


def worst(offsets):
    return max(offsets, key=lambda item: item[1])


def check_centroid(channels, found, limit_um):
    if not finite_positive(limit_um):
        raise CheckError(f"centroid tolerance must be a finite positive number, not {limit_um!r}")
    if not found.matched:
        return True, "no matched group declared"
    offsets = centroid_offsets(channels, found.devices, found.matched, found.kind)
    name, spread = worst(offsets)
    passed = spread <= limit_um + 1e-9
    return passed, f"worst {name} {spread * 1000:.1f} nm (limit {limit_um * 1000:.1f} nm)"


def open_row_ends(channels):
    """The rows whose outermost gate or unit at either end is no dummy."""
    rows = {}
    for channel in channels:
        rows.setdefault(channel.row, []).append(channel)
    missing = []
    for island, gates in sorted(rows.items()):
        gates.sort(key=lambda channel: (channel.x, channel.y))
        for end, gate in (("left", gates[0]), ("right", gates[-1])):
            if not gate.dummy:
                missing.append((island, end, gate))
    return len(rows), missing


ROWS = {"transistor": "diffusion", "resistor": "resistor"}


def open_ring(emitters):
    """The grid's size, and its positions with no emitter or with a core unit on the outermost ring."""
    rows = 1 + max(emitter.row for emitter in emitters)
    columns = 1 + max(emitter.column for emitter in emitters)
    placed = {(emitter.row, emitter.column): emitter for emitter in emitters}
    heights = {row: [emitter.y for emitter in emitters if emitter.row == row] for row in range(rows)}
    lefts = {column: [emitter.x for emitter in emitters if emitter.column == column] for column in range(columns)}

    faults = []
    for row in range(rows):
        for column in range(columns):
            edge = row in (0, rows - 1) or column in (0, columns - 1)
            unit = placed.get((row, column))
            if unit is None:
                x, y = sum(lefts[column]) / len(lefts[column]), sum(heights[row]) / len(heights[row])
                faults.append((row, column, x, y, None))
            elif edge and not unit.dummy:
                faults.append((row, column, unit.x, unit.y, unit))
    return rows * columns, faults


def check_ring(emitters, found):
    positions, faults = open_ring(emitters)
    if faults:
        row, column, x, y, unit = faults[0]
        held = "no emitter" if unit is None else f"an edge emitter on {unit.net}, not on the base {found.base}"
        return False, (f"{len(faults)} of {positions} grid positions fail, the first at row {row}, column {column} "
                       f"({x:.3f}, {y:.3f}), which holds {held}")
    dummies = sum(emitter.dummy for emitter in emitters)
    units = len(emitters) - dummies
    return True, f"{dummies} dummies ring the {units} unit{'' if units == 1 else 's'}"


def check_dummies(channels, found):
    if found.kind == "capacitor":
        return True, "capacitor arrays take no dummies"
    if not found.dummies:
        return True, "no dummy asked for by the parameter file"
    if found.kind == "pnp":
        return check_ring(channels, found)
    rows, missing = open_row_ends(channels)
    if missing:
        island, end, gate = missing[0]
        return False, (f"{len(missing)} row ends without a dummy, the first at the {end} end of row {island} "
                       f"({gate.x:.3f}, {gate.y:.3f})")
    return True, f"{rows} of {rows} {ROWS[found.kind]} rows closed by dummies"


def check_guard_ring(channels, found):
    if not found.rf:
        return True, "no RF device declared"
    rf = []
    for letter in found.rf:
        gates = members_of(channels, found.devices, {letter})
        if not gates:
            raise CheckError(f"no gate of RF device {letter} found in the layout")
        rf.extend(gates)
    outside = [channel for channel in rf if not channel.inside]
    if outside:
        first = outside[0]
        return False, (f"{len(outside)} of {len(rf)} RF gates outside a closed p-tap ring on {found.bulk}, "
                       f"the first at ({first.x:.3f}, {first.y:.3f})")
    return True, f"{len(rf)} RF gates in a closed p-tap ring on {found.bulk}"


def gate_resistances(found, netlist_path, cell):
    """Ohms from each declared device's gate pin to all its gate terminals, in declared order."""
    try:
        netlist = network.read(netlist_path, cell)
        return [(letter, network.terminal_resistance(netlist, found.devices[letter][1], "gate",
                                                     ends=(found.devices[letter][0], found.devices[letter][2])))
                for letter in found.gate_resistance]
    except network.NetworkError as error:
        raise CheckError(str(error)) from None


def check_gate_resistance(found, netlist_path, cell, limit_ohm):
    if not finite_positive(limit_ohm):
        raise CheckError(f"gate resistance limit must be a finite positive number, not {limit_ohm!r}")
    if not found.gate_resistance:
        return True, "no device declared"
    figures = gate_resistances(found, netlist_path, cell)
    letter, ohm = worst(figures)
    others = "".join(f"{other} {value:.2f} ohm, " for other, value in figures if other != letter)
    passed = ohm <= limit_ohm + 1e-9
    return passed, f"worst {letter} {ohm:.2f} ohm ({others}limit {limit_ohm:.2f} ohm)"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

INVARIANTS = ("centroid", "dummies", "guard_ring", "gate_resistance")
EXTRACTED = Path("build/extracted")


def check_cell(cell, gds_dir, limit, root=cells.CELLS, extracted=EXTRACTED):
    """Lines of (cell, invariant, passed, text), or one line where the parameter file is bad."""
    try:
        found = declared(cell, root)
    except ParameterError as error:
        return [(cell, "parameters", False, f"error: {error}")]
    try:
        # Dummy pnp units sit on the base, and every other kind's dummies on the bulk.
        tied = found.base if found.kind == "pnp" else found.bulk
        channels = EXTRACTORS[found.kind](Path(gds_dir) / f"{cell}.gds", cell, tied)
    except CheckError as error:
        return [(cell, name, False, f"cannot be evaluated: {error}") for name in INVARIANTS]
    lines = []
    for name, run in (("centroid", lambda: check_centroid(channels, found, limit["centroid_um"])),
                      ("dummies", lambda: check_dummies(channels, found)),
                      ("guard_ring", lambda: check_guard_ring(channels, found)),
                      ("gate_resistance", lambda: check_gate_resistance(found, Path(extracted) / f"{cell}.spice",
                                                                        cell, limit.get("gate_ohm")))):
        try:
            passed, text = run()
        except CheckError as error:
            passed, text = False, f"cannot be evaluated: {error}"
        lines.append((cell, name, passed, text))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pangem.checker")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of CELL.spice from signoff extract")
    parser.add_argument("--invariants", default="spec/invariants.toml")
    parser.add_argument("--root", default=str(cells.CELLS), help="folder of the cells' parameter files")
    arguments = parser.parse_args(argv)

    try:
        limit = limits(arguments.invariants)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    held, failed = 0, False
    for cell in arguments.cells:
        for name, invariant, passed, text in check_cell(cell, arguments.gds, limit, arguments.root,
                                                        arguments.extracted):
            held += passed
            failed |= not passed
            print(f"{name:<16} {invariant:<15} {'pass' if passed else 'FAIL'}  {text}")
    total = len(arguments.cells) * len(INVARIANTS)
    print(f"checker: {held} of {total} invariants hold")
    return 1 if failed or held != total else 0


if __name__ == "__main__":
    sys.exit(main())
