# ==================================================================
# mixer_layout.py  Floorplan and wiring of the Gilbert mixer
# ==================================================================
import math

import klayout.db as db

from . import cells, layout, tech
from .params import ParameterError
from .primitives.array import _ballast
from .primitives.guard_ring import RING_WIDTH

# Roles of the library cells, each with the cell's pins and the mixer's nets on them
ROLES = {
    "pair":         {"da": "x1", "ga": "g1", "sa": "s1", "db": "x2", "gb": "g2", "sb": "s2",
                     "dr": "xr", "gr": "ibias", "sr": "sr", "vss": "vss"},
    "quad":         {"x1": "x1", "x2": "x2", "if_p": "if_p", "if_n": "if_n", "lo_p": "lo_p", "lo_n": "lo_n",
                     "vss": "vss"},
    "replica":      {"d": "ibias", "g": "locm", "s": "xr", "b": "vss"},
    "loads":        {"if_p": "if_p", "if_n": "if_n", "vdd": "vdd", "vss": "vss"},
    "degeneration": {"s1": "s1", "s2": "s2", "sr": "sr", "sra": "sra", "srb": "srb", "vss": "vss"},
    "bias":         {"g1": "g1", "g2": "g2", "ibias": "ibias", "vss": "vss"},
    "sense":        {"lo_p": "lo_p", "lo_n": "lo_n", "locm": "locm", "vss": "vss"},
    "coupling":     {"g1": "g1", "g2": "g2", "rf_p": "rf_p", "rf_n": "rf_n", "vss": "vss"},
    "decoupling":   {"ibias": "ibias", "vss": "vss"},
}
PORTS = ("rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "ibias", "vdd", "vss")

# Sizes of the block that each part draws, by the names of the part's own schematic; a capacitor's
# side is that of the square with its top-plate area
DRAWN = {
    "pair":         {"gm_length": "length", "gm_width": "A_width", "gm_fingers": "A_fingers",
                     "ref_length": "length", "ref_width": "C_width", "ref_fingers": "C_fingers"},
    "quad":         {"switch_length": "length", "switch_width": "A_width", "switch_fingers": "A_fingers"},
    "replica":      {"replica_length": "length", "replica_width": "unit_width", "replica_fingers": "unit_fingers"},
    "loads":        {"load_width": "width", "load_length": "length"},
    "degeneration": {"degen_width": "width", "degen_length": "length", "degen_units": "A_units"},
    "bias":         {"bias_width": "width", "bias_length": "length"},
    "sense":        {"sense_width": "width", "sense_length": "length"},
    "coupling":     {"couple_side": "A_side"},
    "decoupling":   {"decouple_side": "A_side"},
}
METALS = ("met1", "met2", "met3", "met4")

# Cut above each metal, its size and space, and the metal round it on all sides, the largest
# enclosure of the two metals
CUTS = {
    "met1": ("via",  tech.VIA_SIZE,  tech.VIA_SPACE,  max(tech.MET1_VIA_ENCL_DIR, tech.MET2_VIA_ENCL_DIR)),
    "met2": ("via2", tech.VIA2_SIZE, tech.VIA2_SPACE, max(tech.MET2_VIA2_ENCL_DIR, tech.MET3_VIA2_ENCL)),
    "met3": ("via3", tech.VIA3_SIZE, tech.VIA3_SPACE, max(tech.MET3_VIA3_ENCL_DIR, tech.MET4_VIA3_ENCL)),
}

# ------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------

CAPS_GAP      = 3.0     # coupling capacitors to degeneration
SOURCE_GAP    = 4.0     # degeneration to the pair, under the source straps
DRAIN_GAP     = 6.5     # pair to quad, for the drain and IF exits
LOAD_GAP      = 4.0     # quad to loads
TOP_MARGIN    = 4.0     # loads to the top edge
RING_GAP      = 1.5     # between the rings of neighbouring small cells

# The coupling capacitors turn their gate spines up towards the pair, and the sense resistors
# face their pins right, towards the LO lines.
ORIENTATIONS = {"coupling": (270, False), "sense": (180, True)}

# Wire widths; the supply, sources and drains carry about 1.6 mA a side and 3.2 mA in all
SUPPLY_WIDTH    = 6.0
DRAIN_WIDTH     = 3.0
EXIT_HEIGHT     = 4.7     # drain exits beside the quad, on met2
LO_CLEARANCE    = 4.5     # the quad's ring to its LO lanes
IF_OVER         = (0.4, 1.4)   # the IF lines over the quad, right of the axis
IF_PORT         = (6.0, 7.2)   # the IF ports above the loads, right of the axis
IF_JOG          = 1.2     # height of the met4 jog from over the quad to the port
REFERENCE_WIDTH = 3.0
SIGNAL_WIDTH    = 1.0
STRAP_WIDTH     = 2.0     # ring to ring on met1, below the wide-metal spacing
SPACE           = 0.5     # a window's clearance to the cell's own metal

# The mixer's wiring adds to each side's source path, so the reference's source wire carries a met2
# ballast that keeps its path 30 times a side's. Extracted without it, the sides read 1.75 and
# 1.65 ohm from the sources to the degeneration and the reference 40.56 ohm, 10.5 ohm short.
REFERENCE_BALLAST = 88    # squares


class Part:
    """One library cell placed in the mixer, with its pins and their metal in the mixer's frame."""

    def __init__(self, role, cell, drawn, rotation=0, mirror=False):
        self.role, self.cell, self.rotation, self.mirror = role, cell, rotation, mirror
        self.source, self.source_top = drawn
        turn = db.DCplxTrans(1.0, rotation, mirror, 0.0, 0.0)
        self.ring = turn * _region_box(self.source, self.source_top, "tap")
        self.box = turn * self.source_top.dbbox()
        self.trans = turn

    def put(self, drawing, top, x, y):
        """Places the cell with the ring's left edge at x and the cell's lower edge at y."""
        offset = _grid(x - self.ring.left, y - self.box.bottom)
        self.trans = db.DCplxTrans(1.0, self.rotation, self.mirror, *offset)
        target = drawing.create_cell(self.cell)
        target.copy_tree(self.source_top)
        top.insert(db.DCellInstArray(target.cell_index(), self.trans))

        source, source_top = self.source, self.source_top
        self.box = self.trans * source_top.dbbox()
        self.ring = self.trans * _region_box(source, source_top, "tap")
        self.pins, self.metal = {}, {}
        itrans = db.ICplxTrans(self.trans, source.dbu)
        for metal in METALS:
            merged = db.Region(source_top.begin_shapes_rec(layout.layer_index(source, metal))).merged()
            self.metal[metal] = merged.transformed(itrans)
            pins = [shape.box for shape in source_top.shapes(layout.layer_index(source, f"{metal}_pin")).each()
                    if shape.is_box()]
            for shape in source_top.shapes(layout.layer_index(source, f"{metal}_label")).each():
                point = db.Point(shape.text.x, shape.text.y)
                under = [box for box in pins if box.contains(point)]
                probe = db.Region(db.Box(point, point).enlarged(1, 1))
                shapes = [polygon for polygon in merged.each() if not db.Region(polygon).interacting(probe).is_empty()]
                if not under or not shapes:
                    raise ValueError(f"pin {shape.text.string} of cell {self.cell} has no metal under it")
                whole = self.trans * shapes[0].bbox().to_dtype(source.dbu) if shapes[0].is_box() else None
                self.pins[shape.text.string] = (metal, self.trans * under[0].to_dtype(source.dbu), whole)
        return self

    def pin(self, name):
        """The box of a pin."""
        return self._pin(name)[1]

    def metal_of(self, name):
        return self._pin(name)[0]

    def spine(self, name):
        """The whole rectangle of metal under a pin, such as a spine or a track."""
        whole = self._pin(name)[2]
        if whole is None:
            raise ValueError(f"the metal under pin {name} of cell {self.cell} is no rectangle")
        return whole

    def _pin(self, name):
        if name not in self.pins:
            raise ValueError(f"cell {self.cell} has no pin {name}, which the mixer's {self.role} needs")
        return self.pins[name]

    @property
    def axis(self):
        return self.ring.center().x


def _region_box(source, cell, name):
    box = db.Region(cell.begin_shapes_rec(layout.layer_index(source, name))).bbox()
    if box.empty():
        raise ValueError(f"cell {cell.name} has no {name} to place it by")
    return box.to_dtype(source.dbu)


# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------

class Wiring:
    def __init__(self, drawing, top):
        self.drawing, self.top = drawing, top
        self.ports = []

    def metal(self, name, x1, y1, x2, y2):
        layout.rect(self.drawing, self.top, name, *_grid(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, lower, x1, y1, x2, y2):
        """An array of cuts from one metal to the next, inside a box that both metals cover."""
        name, size, space, margin = CUTS[lower]
        x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
        across, first_x = layout.centred_count(x2 - x1, size, space, margin)
        up, first_y = layout.centred_count(y2 - y1, size, space, margin)
        if not across or not up:
            raise ValueError(f"no {name} fits in ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
        for i in range(across):
            for j in range(up):
                left = x1 + first_x + i * (size + space)
                bottom = y1 + first_y + j * (size + space)
                layout.rect(self.drawing, self.top, name, *_grid(left, bottom, left + size, bottom + size))
        return across * up

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Cuts and pads from one metal up to another over one box."""
        first, last = METALS.index(lower), METALS.index(upper)
        if first > last:
            first, last = last, first
        for index in range(first, last + 1):
            self.metal(METALS[index], x1, y1, x2, y2)
        for index in range(first, last):
            self.cuts(METALS[index], x1, y1, x2, y2)

    def port(self, name, metal, x1, y1, x2, y2, side):
        self.ports.append((name, metal, (x1, y1, x2, y2), side))

    def label_ports(self):
        """Each port's wire run out to its edge of the block, with its pin where it meets the edge."""
        edge = self.top.dbbox()
        for name, metal, (x1, y1, x2, y2), side in self.ports:
            depth = 0.5
            if side == "top":
                y2 = edge.top
                box = (x1, y2 - depth, x2, y2)
            elif side == "bottom":
                y1 = edge.bottom
                box = (x1, y1, x2, y1 + depth)
            elif side == "left":
                x1 = edge.left
                box = (x1, y1, x1 + depth, y2)
            else:
                x2 = edge.right
                box = (x2 - depth, y1, x2, y2)
            self.metal(metal, x1, y1, x2, y2)
            layout.pin(self.drawing, self.top, metal, name, *_grid(*box))


def _grid(*values):
    return tuple(round(round(value / tech.GRID) * tech.GRID, 6) for value in values)


def _snap_in(low, high):
    """The widest interval on the grid inside one."""
    return (round(math.ceil(round(low / tech.GRID, 6)) * tech.GRID, 6),
            round(math.floor(round(high / tech.GRID, 6)) * tech.GRID, 6))


def free_spans(part, shape, margin=SPACE):
    """Stretches of a met1 spine that no met2 of the cell crosses within the margin."""
    dbu = tech.DBU
    strip = db.Region(shape.to_itype(dbu))
    crossing = (part.metal["met2"] & strip).sized(int(round(margin / dbu)))
    spans = []
    for polygon in (strip - crossing).merged().each():
        box = polygon.bbox().to_dtype(dbu)
        if box.width() >= shape.width() - 1e-6:
            spans.append(_snap_in(box.bottom, box.top))
    return sorted(spans)


def common_span(first, second, height, prefer="low"):
    """A stretch of the given height free in both lists of spans."""
    found = []
    for low, high in first:
        for other_low, other_high in second:
            bottom, top = max(low, other_low), min(high, other_high)
            if top - bottom >= height - 1e-6:
                found.append((bottom, top))
    if not found:
        raise ValueError(f"no stretch of {height} um free on both spines of a pair")
    if prefer == "widest":
        return max(found, key=lambda span: span[1] - span[0])
    bottom, top = sorted(found)[0] if prefer == "low" else sorted(found)[-1]
    return (bottom, _grid(bottom + height)[0]) if prefer == "low" else (_grid(top - height)[0], top)


# ------------------------------------------------------------------
# Parts of the block
# ------------------------------------------------------------------

def parts_of(block, path, library):
    """The library cell of each role, as the block's parameter file names them."""
    named = block.get("parts")
    if not isinstance(named, dict):
        raise ParameterError(f"{path}: parts must be a table of roles and library cells")
    missing = [role for role in ROLES if role not in named]
    unknown = [role for role in named if role not in ROLES]
    if missing:
        raise ParameterError(f"{path}: no cell named for part {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{path}: unknown part {', '.join(unknown)}, the mixer's parts are "
                             f"{', '.join(ROLES)}")
    for role, cell in named.items():
        if not isinstance(cell, str) or cell not in library:
            raise ParameterError(f"{path}: part {role} names cell {cell!r}, which is not a cell of the library")
    return named


def check_sizes(block, named, path, root):
    """Every size of the block as its part draws it."""
    for role, names in DRAWN.items():
        cell = named[role]
        built, _ = cells.primitive(cell, _home(cell, root))
        drawn = cells.sizes(built)
        for letter in [key[:-len("_units")] for key in drawn if key.endswith("_units")]:
            if "width" in drawn and "length" in drawn:
                drawn[f"{letter}_side"] = math.sqrt(drawn["width"] * drawn["length"] * drawn[f"{letter}_units"])
        for size, name in names.items():
            wanted, found = block["sizes"].get(size), drawn.get(name)
            if wanted is None or found is None or not math.isclose(found, wanted, rel_tol=1e-6):
                raise ParameterError(f"{path}: part {role} ({cell}) draws {size} as {found}, where the block "
                                     f"asks {wanted}")


def _home(cell, root):
    """The folder of a part's parameter file; a block copied elsewhere still draws the library's own."""
    return root if cells.parameter_file(cell, root).is_file() else cells.CELLS


# ------------------------------------------------------------------
# Block
# ------------------------------------------------------------------

def draw(name, block, root=cells.CELLS, library=None):
    """The block's top cell, its library cells placed as instances and wired."""
    path = cells.parameter_file(name, root)
    library = cells.library() if library is None else library
    named = parts_of(block, path, library)
    check_sizes(block, named, path, root)

    drawing = layout.new_layout()
    top = drawing.create_cell(name)
    wiring = Wiring(drawing, top)
    try:
        parts, lanes, exits = _place(drawing, top, named, root)
        _wire(wiring, parts, lanes, exits)
        missing = sorted(set(PORTS) - {port for port, *_ in wiring.ports})
        if missing:
            raise ValueError(f"port {', '.join(missing)} is not wired to the edge")
        _wells(wiring, parts)
        wiring.label_ports()
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from None
    return drawing, top, parts


class Lanes:
    """The x of each vertical wire, right of the axis; the left lanes mirror them."""

    def __init__(self, parts):
        quad, pair, coupling = parts["quad"], parts["pair"], parts["coupling"]
        self.lo = (quad.ring.right + LO_CLEARANCE, quad.ring.right + LO_CLEARANCE + SIGNAL_WIDTH)
        self.if_over = IF_OVER
        self.if_port = IF_PORT
        drain = pair.spine("db").center().x
        self.drain = (drain - DRAIN_WIDTH / 2, drain + DRAIN_WIDTH / 2)
        self.gate = (coupling.box.right - 1.8, coupling.box.right - 0.8)

        # left of the pair only
        self.reference = (pair.box.left - 0.8 - REFERENCE_WIDTH, pair.box.left - 0.8)
        self.locm = (-self.gate[1] + 1.5, -self.gate[1] + 2.3)
        self.ibias = (coupling.box.left - 1.3, coupling.box.left - 0.3)


def _place(drawing, top, named, root):
    parts = {}
    for role, cell in named.items():
        parts[role] = Part(role, cell, cells.draw(cell, _home(cell, root)), *ORIENTATIONS.get(role, (0, False)))

    def put(role, x, y):
        return parts[role].put(drawing, top, x, y)

    def centred(role, y):
        return put(role, -parts[role].ring.width() / 2, y)

    # the column on the axis, from the coupling capacitors up to the loads
    coupling = centred("coupling", 0.0)
    degeneration = centred("degeneration", coupling.box.top + CAPS_GAP)
    pair = centred("pair", degeneration.box.top + SOURCE_GAP)
    quad = centred("quad", pair.box.top + DRAIN_GAP)
    centred("loads", quad.box.top + LOAD_GAP)
    lanes = Lanes(parts)

    # bias resistors and replica left of the pair, clear of the reference's source wire
    bias, replica = parts["bias"], parts["replica"]
    put("bias", lanes.reference[0] - 1.0 - bias.ring.width(), degeneration.box.top + RING_GAP)
    put("replica", bias.ring.right - 1.0 - replica.ring.width(), bias.box.top + 3 * RING_GAP)

    # Sense resistors left of the quad and decoupling right of it, outside the LO lines and above
    # the drain exits. The decoupling stands 3 um higher, so that its bias track clears the lo_n
    # crossing to the sense resistors.
    sense, decoupling = parts["sense"], parts["decoupling"]
    exits = quad.spine("x1").top + 1.1
    put("sense", -lanes.lo[1] - 1.0 - (sense.box.right - sense.ring.left), exits + 1.0)
    put("decoupling", lanes.lo[1] + 1.0 + (decoupling.ring.left - decoupling.box.left), exits + 4.0)
    return parts, lanes, exits


def _wire(wiring, parts, lanes, exits):
    for route in (_sources, _drains, _outputs, _lo, _reference, _gates, _inputs, _ground):
        route(wiring, parts, lanes, exits)


def _sources(wiring, parts, lanes, exits):
    """Each degeneration spine to its side's source spine on met4, short and wide."""
    pair, degeneration = parts["pair"], parts["degeneration"]
    s1, s2 = degeneration.spine("s1"), degeneration.spine("s2")
    top = min(s1.top, s2.top) - 0.3
    landing = (top - 10.0, top)
    sa, sb = pair.spine("sa"), pair.spine("sb")
    window = common_span(free_spans(pair, sa), free_spans(pair, sb), 2.5, prefer="widest")
    for spine, strap in ((s1, sa), (s2, sb)):
        wiring.stack("met3", "met4", spine.left, landing[0], spine.right, landing[1])
        wiring.stack("met1", "met4", strap.left, window[0], strap.right, window[1])
        wiring.metal("met4", min(strap.left, spine.left), landing[0], max(strap.right, spine.right), pair.box.bottom)
        wiring.metal("met4", strap.left, landing[0], strap.right, window[1])


def _drains(wiring, parts, lanes, exits):
    """The quad's x1 and x2 tracks out to both sides and down to the pair's drain spines on met3."""
    pair, quad = parts["pair"], parts["quad"]
    da, db_ = pair.spine("da"), pair.spine("db")
    window = common_span(free_spans(pair, da), free_spans(pair, db_), 3.0, prefer="high")
    for track, spine, side in ((quad.spine("x1"), da, -1), (quad.spine("x2"), db_, 1)):
        lane = _side(lanes.drain, side)
        inner = quad.ring.left - 0.3 if side < 0 else quad.ring.right + 0.3
        end = track.left + 0.2 if side < 0 else track.right - 0.2
        wiring.metal("met2", inner, track.bottom, end, track.top)
        wiring.metal("met2", inner, exits - EXIT_HEIGHT, lane[0] if side < 0 else lane[1], exits)
        wiring.stack("met2", "met3", lane[0], exits - EXIT_HEIGHT, lane[1], exits)
        wiring.metal("met3", lane[0], window[0], lane[1], exits)
        wiring.stack("met1", "met3", spine.left + 0.3, window[0], spine.right - 0.3, window[1])


def _outputs(wiring, parts, lanes, exits):
    """IF lines on met4 straight over the quad to the loads, so that each crosses both LO tracks alike,
    then out to the IF ports on met3 at the top edge, and the supply."""
    quad, loads = parts["quad"], parts["loads"]
    top = loads.box.top + TOP_MARGIN
    load_p, load_n = loads.spine("if_p"), loads.spine("if_n")
    jog = max(load_p.top, load_n.top) + 0.3
    for name, side, load in (("if_p", -1, load_p), ("if_n", 1, load_n)):
        track = quad.spine(name)
        over, port = _side(lanes.if_over, side), _side(lanes.if_port, side)
        if not (load.left + 0.1 <= over[0] and over[1] <= load.right - 0.1):
            raise ValueError(f"the {name} line over the quad at {over} misses the loads' {name} track")
        wiring.stack("met2", "met4", over[0], track.bottom, over[1], track.top)
        wiring.metal("met4", over[0], track.bottom, over[1], jog + IF_JOG)
        wiring.stack("met2", "met4", over[0], load.bottom, over[1], load.top)
        wiring.metal("met4", min(over[0], port[0]), jog, max(over[1], port[1]), jog + IF_JOG)
        wiring.stack("met3", "met4", port[0], jog, port[1], jog + IF_JOG)
        wiring.port(name, "met3", port[0], jog, port[1], top, "top")

    # supply
    vdd = loads.spine("vdd")
    wiring.stack("met2", "met3", vdd.left + 0.6, vdd.bottom, vdd.right - 0.1, vdd.top)
    wiring.port("vdd", "met3", vdd.left + 0.6, vdd.bottom, vdd.right - 0.1, top, "top")


def _lo(wiring, parts, lanes, exits):
    """A mirrored pair of met2 lines from the top edge to the quad's gate tracks, and the sense taps."""
    quad, loads, sense, replica = parts["quad"], parts["loads"], parts["sense"], parts["replica"]
    top = loads.box.top + TOP_MARGIN
    for name, side in (("lo_p", -1), ("lo_n", 1)):
        track = quad.pin(name)
        lane = _side(lanes.lo, side)
        end = track.left + 0.2 if side < 0 else track.right - 0.2
        wiring.metal("met2", lane[0] if side < 0 else lane[1], track.bottom, end, track.top)
        wiring.port(name, "met2", lane[0], track.bottom, lane[1], top, "top")

    # The sense resistors stand left of the quad, so lo_n crosses over the loads on met4.
    lo_p, lo_n = sense.pin("lo_p"), sense.pin("lo_n")
    left, right = _side(lanes.lo, -1), _side(lanes.lo, 1)
    wiring.metal("met2", lo_p.left, lo_p.bottom, left[0] + 0.2, lo_p.top)
    tap = (lo_n.right - 1.2, lo_n.right - 0.3)
    wiring.stack("met2", "met4", tap[0], lo_n.bottom, tap[1], lo_n.top)
    wiring.metal("met4", tap[0], lo_n.bottom, right[1], lo_n.top)
    wiring.stack("met2", "met4", right[0], lo_n.bottom, right[1], lo_n.top)

    # LO common mode, over the sense resistors and down the left to the replica's gate
    locm = sense.pin("locm")
    tap = (locm.right - 1.2, locm.right - 0.3)
    wiring.stack("met2", "met4", tap[0], locm.bottom, tap[1], locm.top)
    wiring.metal("met4", lanes.locm[0], locm.bottom, tap[1], locm.top)
    wiring.stack("met2", "met4", lanes.locm[0], locm.bottom, lanes.locm[1], locm.top)
    gate = _single_cut(wiring, replica.pin("g"))
    wiring.metal("met2", lanes.locm[0], gate[1], gate[2], gate[3])
    wiring.metal("met2", lanes.locm[0], gate[1], lanes.locm[1], locm.top)


def _reference(wiring, parts, lanes, exits):
    """The replica between the bias node and the reference drain, and the bias node's wiring."""
    pair, bias, replica, decoupling = parts["pair"], parts["bias"], parts["replica"], parts["decoupling"]

    # replica drain up to the bias node on met4
    drain = replica.pin("d")
    _single_cut(wiring, drain, fill=True)
    riser = replica.ring.top + 1.0
    wiring.metal("met2", drain.left, drain.bottom, drain.right, riser + 1.0)
    wiring.stack("met2", "met4", drain.left - 0.2, riser, drain.right + 0.2, riser + 1.0)

    # replica source to the reference drain on met3
    source = replica.pin("s")
    _single_cut(wiring, source, fill=True)
    drop = replica.ring.bottom - 1.0
    wiring.metal("met2", source.left, drop - 1.0, source.right, source.top)
    wiring.stack("met2", "met3", source.left - 0.2, drop - 1.0, source.right + 0.2, drop)
    reference = pair.pin("dr")
    via = (reference.left + 0.1, reference.left + 1.6)
    wiring.stack("met2", "met3", via[0], reference.bottom + 0.3, via[1], reference.top - 0.3)
    wiring.metal("met3", source.left - 0.2, drop - 1.0, via[1] - 0.5, drop)
    wiring.metal("met3", via[0], drop - 1.0, via[1], reference.top - 0.3)

    # bias node: reference gate, replica drain, bias resistors, decoupling and the port
    gate = pair.pin("gr")
    via = (gate.left + 0.1, gate.left + 1.0)
    wiring.stack("met2", "met4", via[0], gate.bottom, via[1], gate.top)
    wiring.metal("met4", lanes.ibias[0], gate.bottom, via[1], gate.top)
    wiring.stack("met3", "met4", lanes.ibias[0], gate.bottom, lanes.ibias[1], gate.top)
    wiring.metal("met4", drain.left - 0.2, riser, drain.right + 0.2, gate.top)
    node = bias.pin("ibias")
    wiring.metal("met2", lanes.ibias[0], node.bottom, node.right, node.top)
    wiring.stack("met2", "met3", lanes.ibias[0], node.bottom, lanes.ibias[1], node.top)
    store = decoupling.spine("ibias")
    crossing = (store.left + 0.1, decoupling.ring.left - 0.3)
    wiring.stack("met3", "met4", crossing[0], store.bottom, crossing[1], store.top)
    wiring.metal("met4", lanes.ibias[0], store.bottom, crossing[1], store.top)
    wiring.stack("met3", "met4", lanes.ibias[0], store.bottom, lanes.ibias[1], store.top)
    wiring.port("ibias", "met3", lanes.ibias[0], node.bottom, lanes.ibias[1], store.top, "left")

    # reference source, from the pair's ballast through a ballast of its own to the degeneration's chain
    start, chain = pair.pin("sr"), parts["degeneration"].spine("sr")
    lane = lanes.reference
    end = _grid(*_ballast(wiring.drawing, wiring.top, (start.bottom, start.top), start.left,
                          REFERENCE_BALLAST, parts["degeneration"].box.top + 0.5, start.top))
    wiring.metal("met2", lane[0], end[1] - 0.5, end[2], end[3] + 0.5)
    wiring.stack("met2", "met3", lane[0], end[1] - 0.5, end[0] - 0.3, end[3] + 0.5)
    wiring.stack("met2", "met3", lane[0], chain.bottom, lane[1], chain.top)
    wiring.metal("met3", lane[0], chain.bottom, lane[1], end[3] + 0.5)


def _gates(wiring, parts, lanes, exits):
    """Coupling capacitors' gate spines up the outer lanes onto the pair's gate spines, and the bias
    resistors onto both."""
    pair, coupling, bias = parts["pair"], parts["coupling"], parts["bias"]
    ga, gb = pair.spine("ga"), pair.spine("gb")
    window = common_span(free_spans(pair, ga), free_spans(pair, gb), 2.5, prefer="high")
    crossing = pair.pin("gr").top + 1.5
    for name, spine, side in (("g1", ga, -1), ("g2", gb, 1)):
        plate = coupling.spine(name)
        lane = _side(lanes.gate, side)
        if side < 0:
            wiring.metal("met4", lane[0], plate.bottom, plate.left + 0.5, plate.top)
        else:
            wiring.metal("met4", plate.right - 0.5, plate.bottom, lane[1], plate.top)
        wiring.stack("met3", "met4", lane[0], plate.bottom, lane[1], plate.top)
        reach = window[1] if side < 0 else max(window[1], crossing + 1.0)
        wiring.metal("met3", lane[0], plate.bottom, lane[1], reach)
        wiring.stack("met3", "met4", lane[0], window[0], lane[1], window[1])
        wiring.metal("met4", min(lane[0], spine.left), window[0], max(lane[1], spine.right), window[1])
        wiring.stack("met1", "met4", spine.left + 0.1, window[0], spine.right - 0.1, window[1])

    # bias resistors; g2 crosses over the pair on met4, above the bias node
    g1, g2 = bias.pin("g1"), bias.pin("g2")
    left, right = _side(lanes.gate, -1), _side(lanes.gate, 1)
    wiring.metal("met2", left[0], g1.bottom, g1.right, g1.top)
    wiring.stack("met2", "met3", left[0], g1.bottom, left[1], g1.top)
    riser = (g2.left + 0.05, g2.left + 1.05)
    wiring.stack("met2", "met3", riser[0], g2.bottom, riser[1], g2.top)
    wiring.metal("met3", riser[0], g2.bottom, riser[1], crossing + 1.0)
    wiring.stack("met3", "met4", riser[0], crossing, riser[1], crossing + 1.0)
    wiring.metal("met4", riser[0], crossing, right[1], crossing + 1.0)
    wiring.stack("met3", "met4", right[0], crossing, right[1], crossing + 1.0)


def _inputs(wiring, parts, lanes, exits):
    """RF spines down to the bottom edge, rf_p under rf_n on met2."""
    rf_p, rf_n = parts["coupling"].spine("rf_p"), parts["coupling"].spine("rf_n")
    wiring.stack("met2", "met3", rf_p.left, rf_p.bottom, rf_p.left + 1.0, rf_p.top)
    wiring.port("rf_p", "met2", rf_p.left, rf_p.bottom - 1.0, rf_p.left + 1.0, rf_p.top, "bottom")
    wiring.port("rf_n", "met3", rf_n.right - 1.0, rf_n.bottom, rf_n.right, rf_n.top, "bottom")


def _ground(wiring, parts, lanes, exits):
    """Every ring joined on met1, and the degeneration's return out to both edges on met4."""
    column = [parts[role] for role in ("coupling", "degeneration", "pair", "quad", "loads")]
    for lower, upper in zip(column, column[1:]):
        wiring.metal("met1", -STRAP_WIDTH / 2, lower.ring.top - 0.2, STRAP_WIDTH / 2, upper.ring.bottom + 0.2)
    for part, other in (("bias", "degeneration"), ("replica", "bias"), ("sense", "quad"), ("decoupling", "quad")):
        _join(wiring, parts[part], parts[other])
    ground = parts["degeneration"].spine("vss")
    level = ground.center().y - SUPPLY_WIDTH / 2
    wiring.stack("met3", "met4", ground.left, level, ground.right, level + SUPPLY_WIDTH)
    for side in ("left", "right"):
        wiring.port("vss", "met4", ground.left, level, ground.right, level + SUPPLY_WIDTH, side)


def _side(lane, side):
    return lane if side > 0 else (-lane[1], -lane[0])


def _single_cut(wiring, pin, fill=False):
    """One via on a met1 pad too small for an array, with met2 over it or over the whole pad."""
    name, size, _, _ = CUTS["met1"]
    x, y = pin.center().x, pin.center().y
    cut = _grid(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    layout.rect(wiring.drawing, wiring.top, name, *cut)
    pad = (pin.left, pin.bottom, pin.right, pin.top) if fill else \
        (cut[0] - tech.MET2_VIA_ENCL, cut[1] - tech.MET2_VIA_ENCL_DIR, cut[2] + tech.MET2_VIA_ENCL,
         cut[3] + tech.MET2_VIA_ENCL_DIR)
    wiring.metal("met2", *pad)
    return _grid(*pad)


def _join(wiring, part, other):
    """A met1 strap from a small cell's ring to its neighbour's, below it or beside it."""
    if part.ring.bottom > other.ring.top:
        middle = (max(part.ring.left, other.ring.left) + min(part.ring.right, other.ring.right)) / 2
        wiring.metal("met1", middle - STRAP_WIDTH / 4, other.ring.top - 0.2, middle + STRAP_WIDTH / 4,
                     part.ring.bottom + 0.2)
        return
    bottom = max(part.ring.bottom, other.ring.bottom) + 0.5
    left, right = (part, other) if part.ring.right < other.ring.left else (other, part)
    wiring.metal("met1", left.ring.right - 0.2, bottom, right.ring.left + 0.2, bottom + STRAP_WIDTH / 2)


# ------------------------------------------------------------------
# n-well rings
# ------------------------------------------------------------------

# Parts closed in an n-well ring tied to vdd, which splits the substrate that Magic extracts into
# one region a part, and the pairs of rings joined on met1, the lower or left one first.
WELLED         = ("coupling", "degeneration", "bias", "pair", "replica", "quad", "sense", "decoupling", "loads")
LINKS          = (("coupling", "degeneration"), ("degeneration", "pair"), ("pair", "quad"), ("quad", "loads"),
                  ("bias", "replica"), ("sense", "quad"), ("quad", "decoupling"))
COLUMN         = ("coupling", "degeneration", "pair", "quad", "loads")
WELL_CLEARANCE = 0.35     # p-tap ring to the n-well, past difftap.11
WELL_WIDTH     = 0.90
WELL_TAP       = (WELL_WIDTH - RING_WIDTH) / 2
LINK_WIDTH     = 1.0
LINK_LANE      = (3.0, 4.0)      # met1 between rings in the column, right of the axis
TIE_STACK      = (1.8, 3.2)      # stacks from the top ring to the supply, right of the axis
TIE_PAD        = 0.60


def _wells(wiring, parts):
    """A closed n-well ring round each welled part, with its n-tap ring joined to vdd."""
    met1 = db.Region(wiring.top.begin_shapes_rec(layout.layer_index(wiring.drawing, "met1"))).merged()
    blocked = met1.sized(layout.to_dbu(tech.MET1_WIDE_SPACE))
    inner, wells, shared = {}, {}, {}
    for role in sorted(WELLED, key=lambda role: parts[role].ring.bottom):
        ring = parts[role].ring
        hole = _grid(*_outside((ring.left, ring.bottom, ring.right, ring.top), WELL_CLEARANCE))
        inner[role] = _grid(*_outside(hole, WELL_TAP))
        wells[role] = _grid(*_outside(hole, WELL_WIDTH))

        # A ring too close above another for two wells takes the lower ring's top side as its own.
        below = [other for other in wells if other != role and _overlap(wells[role], wells[other], 0)
                 and wells[other][3] > wells[role][1] - tech.NWELL_SPACE and wells[other][3] < ring.bottom]
        if below:
            other = below[0]
            if not _overlap(wells[role], (wells[other][0], 0, wells[other][2], 0), 0, inside=True):
                raise ValueError(f"the n-well ring of {role} overhangs the one of {other} below it")
            inner[role] = (inner[role][0], inner[other][3], inner[role][2], inner[role][3])
            wells[role] = (wells[role][0], _grid(wells[other][3] - WELL_WIDTH)[0], wells[role][2], wells[role][3])
            shared[role] = other
        for side in _sides(_outside(wells[role], -WELL_WIDTH), wells[role]):
            wiring.metal("nwell", *side)
        taps = _grid(*_outside(inner[role], RING_WIDTH))
        _tap_ring(wiring, inner[role], taps, blocked, skip_bottom=role in shared)
        inner[role] = taps

    for lower, upper in LINKS:
        if lower in inner and upper in inner:
            _link(wiring, inner[lower], inner[upper], blocked, lower in COLUMN and upper in COLUMN)
    _tie(wiring, parts, inner[max((role for role in inner if role in COLUMN), key=COLUMN.index)])
    return inner


def _overlap(first, second, margin, inside=False):
    """Whether two boxes overlap in x, or the first lies inside the second in x."""
    if inside:
        return first[0] >= second[0] - 1e-6 and first[2] <= second[2] + 1e-6
    return first[0] < second[2] + margin and second[0] < first[2] + margin


def _outside(box, margin):
    x1, y1, x2, y2 = box
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def _sides(inner, outer):
    """Top and bottom across the full width, then left and right between them."""
    return [(outer[0], inner[3], outer[2], outer[3]), (outer[0], outer[1], outer[2], inner[1]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]


def _tap_ring(wiring, inner, outer, blocked, skip_bottom=False):
    """n-tap, licon and li1 all round, met1 and mcon only where no other met1 lies within the wide-metal
    space. A shared bottom side is left to the ring below."""
    drawing, top = wiring.drawing, wiring.top
    enclosure = tech.SDM_DIFF_ENCL
    for index, side in enumerate(_sides(inner, outer)):
        if index == 1 and skip_bottom:
            continue
        full = index < 2
        wiring.metal("tap", *side)
        wiring.metal("li", *side)
        layout.cut_row(drawing, top, "licon", tech.LICON_SIZE, tech.LICON_SPACE, *side,
                       margin=tech.TAP_LICON_ENCL_DIR if full else tech.LICON_SPACE)
        wiring.metal("nsdm", *_grid(*_outside(side, enclosure)) if full else
                     _grid(side[0] - enclosure, side[1] + enclosure, side[2] + enclosure, side[3] - enclosure))
        free = db.Region(db.DBox(*side).to_itype(tech.DBU)) - blocked
        for piece in free.each():
            box = piece.bbox().to_dtype(tech.DBU)
            if not piece.is_box() or max(box.width(), box.height()) < 1.0:
                continue
            wiring.metal("met1", box.left, box.bottom, box.right, box.top)
            layout.cut_row(drawing, top, "mcon", tech.MCON_SIZE, tech.MCON_SPACE,
                           box.left, box.bottom, box.right, box.top,
                           margin=tech.MET1_MCON_ENCL_DIR if full else tech.MCON_SPACE)


def _link(wiring, first, second, blocked, column):
    """met1 across the gap between two tap rings, on lanes either side of the axis in the column, or
    else on the free stretch nearest the axis."""
    if column:
        for side in (-1, 1):
            x1, x2 = _side(LINK_LANE, side)
            wiring.metal("met1", x1, first[3] - RING_WIDTH, x2, second[1] + RING_WIDTH)
        return
    if first[3] < second[1]:
        band = (max(first[0], second[0]) + RING_WIDTH, first[3] - RING_WIDTH,
                min(first[2], second[2]) - RING_WIDTH, second[1] + RING_WIDTH)
        along = 0
    else:
        band = (first[2] - RING_WIDTH, max(first[1], second[1]) + RING_WIDTH,
                second[0] + RING_WIDTH, min(first[3], second[3]) - RING_WIDTH)
        along = 1
    gap = db.Region(db.DBox(*band).to_itype(tech.DBU))
    spans = []
    for piece in (gap - blocked).each():
        box = piece.bbox().to_dtype(tech.DBU)
        if along == 0 and box.height() >= band[3] - band[1] - 1e-6 and box.width() >= LINK_WIDTH:
            spans.append((abs(box.center().x), box))
        if along == 1 and box.width() >= band[2] - band[0] - 1e-6 and box.height() >= LINK_WIDTH:
            spans.append((box.bottom, box))
    if not spans:
        raise ValueError(f"no free met1 between the tap rings at {first} and {second}")
    box = min(spans, key=lambda span: span[0])[1]
    if along == 0:
        x = box.right - LINK_WIDTH if box.center().x < 0 else box.left
        wiring.metal("met1", x, band[1], x + LINK_WIDTH, band[3])
    else:
        wiring.metal("met1", band[0], box.bottom, band[2], box.bottom + LINK_WIDTH)


def _tie(wiring, parts, last):
    """The highest ring in the column to the supply riser, from stacks either side of the vss strap on
    the axis."""
    supply = parts["loads"].spine("vdd")
    riser = (supply.left + 0.6, supply.right - 0.1)
    middle = last[3] - RING_WIDTH / 2
    pad = (middle - TIE_PAD / 2, middle + TIE_PAD / 2)
    if last[3] > supply.top:
        # the loads' own ring runs under the riser, below the lo_n crossing on met4
        for side in (-1, 1):
            x1, x2 = _side(TIE_STACK, side)
            wiring.stack("met1", "met3", x1, pad[0], x2, pad[1])
        wiring.metal("met3", min(riser[0], -TIE_STACK[1]), pad[0], TIE_STACK[1], pad[1])
        return
    top = parts["loads"].box.top + 0.2
    for side in (-1, 1):
        x1, x2 = _side(TIE_STACK, side)
        wiring.stack("met1", "met4", x1, pad[0], x2, pad[1])
    wiring.metal("met4", -TIE_STACK[1], pad[0], TIE_STACK[1], top)
    wiring.stack("met3", "met4", max(riser[0], -TIE_STACK[1]), top - 1.5, min(riser[1], TIE_STACK[1]) - 0.1, top)
