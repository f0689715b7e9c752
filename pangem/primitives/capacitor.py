# ==================================================================
# capacitor.py  cap_mim_m3_1 unit arrays placed from pattern strings
# ==================================================================
import math
from dataclasses import dataclass

from .. import tech
from ..layout import centred_count, floor_grid, rect
from ..tech import snap
from .guard_ring import RING_WIDTH
from .units import LETTER, NET, check_number, matched_groups, unit_rows

MAX_UNITS = 256
MAX_ROWS = 16
MAX_SPACE = 20.0          # um
MAX_TRACK_WIDTH = 10.0    # um

# ------------------------------------------------------------------
# Plan of a unit, top plate (capm) from (0, 0) to its width and length
# ------------------------------------------------------------------

PLATE_ENCL = 0.30         # met3 bottom plate around the top plate, past capm.3
CONTACT_PITCH = 2.00      # via3 along each strap over the top plate
STRAP_WIDTH = 1.00        # met4 straps over the top plate
STRAP_PITCH = 4.00
TOP_CLEARANCE = 1.50      # top plate to the first met3 track, past capm.11 and capm.2b
BOTTOM_CLEARANCE = 0.40   # bottom plate to the first met4 track, past m4.5ab beside the top covers
TRACK_SPACE = 0.40        # m3.3cd, m4.5ab beside wide metal
ROW_SPACE = 1.60          # last met3 track of a row to the next row's bottom channel, past capm.11
RING_CLEARANCE = 1.50     # plates and tracks to the ring's hole, so a met3 pad on the ring clears capm.11
SPINE_WIDTH = 1.00


@dataclass(frozen=True)
class CapacitorArray:
    width: float                  # top plate of one unit, in x
    length: float                 # top plate of one unit, in y
    rows: tuple                   # one pattern a row, a letter a unit
    devices: dict                 # letter to (top plate net, bottom plate net)
    matched: tuple = ()           # groups of members, each member a frozenset of letters
    bulk: str = "vss"             # the substrate ring
    space: float = 2.00           # top plate to top plate within a row
    track_width: float = 1.00     # met3 and met4 tracks

    def __post_init__(self):
        for name in ("width", "length"):
            value = getattr(self, name)
            if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) \
                    and value < tech.CAPM_WIDTH - 1e-9:
                raise ValueError(f"{name} {value} um is below the kit's least MiM side {tech.CAPM_WIDTH} um (capm.1)")
            check_number(name, value, tech.CAPM_WIDTH, tech.MAX_CAPM_SIDE)
        least = snap(max(tech.CAPM_SPACE, tech.CAPM_MET3_SPACE + PLATE_ENCL, tech.CAPM_PLATE_SPACE + 2 * PLATE_ENCL))
        check_number("space", self.space, least, MAX_SPACE)
        check_number("track_width", self.track_width, tech.VIA3_SIZE + 2 * tech.MET3_VIA3_ENCL_DIR,
                     MAX_TRACK_WIDTH)
        if not isinstance(self.bulk, str) or not NET.match(self.bulk):
            raise ValueError(f"bulk must be a lower-case net name, not {self.bulk!r}")
        self._check_devices()
        self._check_rows()
        object.__setattr__(self, "matched", matched_groups(self.matched, self.devices))

    def _check_devices(self):
        if not isinstance(self.devices, dict) or not self.devices:
            raise ValueError("devices must map capital letters to (top, bottom)")
        for letter, nets in self.devices.items():
            if not isinstance(letter, str) or not LETTER.match(letter):
                raise ValueError(f"device name {letter!r} must be one capital letter")
            if not isinstance(nets, (tuple, list)) or len(nets) != 2 or nets[0] == nets[1] \
                    or not all(isinstance(net, str) and NET.match(net) for net in nets):
                raise ValueError(f"device {letter} must give (top, bottom) as two lower-case net names")
        seen = {}
        for letter, nets in self.devices.items():
            if tuple(nets) in seen:
                raise ValueError(f"devices {seen[tuple(nets)]} and {letter} have the same plates, "
                                 f"so their units cannot be told apart")
            seen[tuple(nets)] = letter
        tops = {nets[0] for nets in self.devices.values()}
        bottoms = {nets[1] for nets in self.devices.values()}
        if tops & bottoms:
            # Top plate nets run on met3 tracks and bottom plate nets on met4 tracks.
            raise ValueError(f"net {', '.join(sorted(tops & bottoms))} is both a top and a bottom plate, "
                             f"so it must be joined outside the array")

    def _check_rows(self):
        object.__setattr__(self, "rows", unit_rows(self.rows, self.devices, self.pitch, "capacitor", MAX_ROWS,
                                                   MAX_UNITS))

    @property
    def pitch(self):
        return snap(self.width + self.space)

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def area(self, letter):
        return self.units(letter) * self.width * self.length


# ------------------------------------------------------------------
# Cuts
# ------------------------------------------------------------------

def cut_array(layout, cell, layer, size, space, box, margin_x, margin_y, pitch=None):
    """Square cuts over a box, each margin from its edges; at the given pitch, or packed."""
    x1, y1, x2, y2 = box
    step = pitch or size + space
    columns, first_x = centred_count(x2 - x1, size, step - size, margin_x)
    rows, first_y = centred_count(y2 - y1, size, step - size, margin_y)
    if not columns or not rows:
        raise ValueError(f"no {layer} fits in ({x1}, {y1}) to ({x2}, {y2})")
    for column in range(columns):
        for row in range(rows):
            x = floor_grid(x1 + first_x + column * step)
            y = floor_grid(y1 + first_y + row * step)
            rect(layout, cell, layer, x, y, x + size, y + size)
    return columns * rows


def via3s(layout, cell, box):
    """via3 where a met3 box crosses a met4 box, enclosed as via3.4, via3.5 and m4.3 ask."""
    margin = max(tech.MET3_VIA3_ENCL_DIR, tech.MET4_VIA3_ENCL)
    return cut_array(layout, cell, "via3", tech.VIA3_SIZE, tech.VIA3_SPACE, box, margin, margin)


def ring_stack(layout, cell, box, layer):
    """Vias from a met3 or met4 track down to the ring's met1 where the track crosses it."""
    x1, y1, x2, y2 = box
    low, high = snap((y1 + y2) / 2 - 0.25), snap((y1 + y2) / 2 + 0.25)
    pad = (snap(x1 - 0.10), low, snap(x2 + 0.10), high)
    cut_array(layout, cell, "via", tech.VIA_SIZE, tech.VIA_SPACE, (x1, low, x2, high),
              tech.MET1_VIA_ENCL, tech.MET1_VIA_ENCL_DIR)
    rect(layout, cell, "met2", *pad)
    cut_array(layout, cell, "via2", tech.VIA2_SIZE, tech.VIA2_SPACE, pad,
              max(tech.MET2_VIA2_ENCL_DIR, tech.MET3_VIA2_ENCL), max(tech.MET2_VIA2_ENCL_DIR, tech.MET3_VIA2_ENCL))
    if layer == "met4":
        rect(layout, cell, "met3", *pad)
        via3s(layout, cell, pad)


def _stack(count, width, start, direction):
    """Track spans from start away from the row."""
    spans = []
    edge = start
    for _ in range(count):
        far = snap(edge + direction * width)
        spans.append((min(edge, far), max(edge, far)))
        edge = snap(far + direction * TRACK_SPACE)
    return spans


# ------------------------------------------------------------------
# The array: rows stacked upwards, top plate nets joined on the left and bottom plate nets on the right
# ------------------------------------------------------------------

def _straps(x1, x2):
    """Met4 straps across a top plate from x1 to x2, each inside it by capm.4."""
    inner = x2 - x1 - 2 * tech.CAPM_VIA3_ENCL
    count = max(1, int(round(inner / STRAP_PITCH)))
    width = min(STRAP_WIDTH, inner)
    step = (inner - width) / (count - 1) if count > 1 else 0.0
    first = x1 + tech.CAPM_VIA3_ENCL if count > 1 else x1 + (x2 - x1 - width) / 2
    return [(floor_grid(first + index * step), floor_grid(first + index * step) + snap(width))
            for index in range(count)]


def row_plan(array, row):
    """Met4 tracks below the row and met3 tracks above it, by net, with the top plates from 0 to the length."""
    bottoms = list(dict.fromkeys(array.devices[letter][1] for letter in row.strip()))
    tops = list(dict.fromkeys(array.devices[letter][0] for letter in row.strip()))
    below = dict(zip(bottoms, _stack(len(bottoms), array.track_width, -PLATE_ENCL - BOTTOM_CLEARANCE, -1)))
    above = dict(zip(tops, _stack(len(tops), array.track_width, snap(array.length + TOP_CLEARANCE), 1)))
    floor = min(span[0] for span in below.values())
    ceiling = max(span[1] for span in above.values())
    return below, above, floor, ceiling


def draw(layout, array, name):
    """Draw the array into a new flat cell, and return it with the ring outline, the plates and pins."""
    top = layout.create_cell(name)
    longest = max(len(row.strip()) for row in array.rows)
    span = snap(longest * array.pitch - array.space)

    # rows at one pitch, so that a pattern symmetric in rows keeps its centroid
    plans = [row_plan(array, row) for row in array.rows]
    pitch = snap(max(plan[3] for plan in plans) - min(plan[2] for plan in plans) + ROW_SPACE)
    offsets = [snap(index * pitch) for index in range(len(array.rows))]

    tracks = {}
    plates = []
    for row, (below, above, _, _), offset in zip(array.rows, plans, offsets):
        units = row.strip()
        shift = snap((longest - len(units)) * array.pitch / 2)
        for position, letter in enumerate(units):
            top_net, bottom_net = array.devices[letter]
            x1 = snap(shift + position * array.pitch)
            x2 = snap(x1 + array.width)
            y1, y2 = offset, snap(offset + array.length)
            plates.append((letter, (x1, y1, x2, y2)))
            rect(layout, top, "capm", x1, y1, x2, y2)
            straps = _straps(x1, x2)
            for left, right in straps:
                cut_array(layout, top, "via3", tech.VIA3_SIZE, tech.VIA3_SPACE, (left, y1, right, y2),
                          tech.MET4_VIA3_ENCL, tech.CAPM_VIA3_ENCL, CONTACT_PITCH)

            # bottom plate with its tab down to its met4 track
            low, _ = below[bottom_net]
            track = (snap(offset + low), snap(offset + below[bottom_net][1]))
            rect(layout, top, "met3", x1 - PLATE_ENCL, track[0], x2 + PLATE_ENCL, y2 + PLATE_ENCL)
            via3s(layout, top, (x1 - PLATE_ENCL, track[0], x2 + PLATE_ENCL, track[1]))

            # Straps rather than a full cover, because Magic counts met4 over the bottom plate as
            # wiring capacitance even where the top plate shields it.
            low, high = above[top_net]
            track = (snap(offset + low), snap(offset + high))
            for left, right in straps:
                rect(layout, top, "met4", left, y1, right, track[1])
                via3s(layout, top, (left, track[0], right, track[1]))
        for spans in (below, above):
            for net, (low, high) in spans.items():
                tracks.setdefault(net, []).append((snap(offset + low), snap(offset + high)))

    lowest = min(span_[0] for spans in tracks.values() for span_ in spans)
    highest = max(span_[1] for spans in tracks.values() for span_ in spans)
    hole = (snap(-PLATE_ENCL - RING_CLEARANCE), snap(lowest - RING_CLEARANCE),
            snap(span + PLATE_ENCL + RING_CLEARANCE), snap(highest + RING_CLEARANCE))

    # Top plate nets are joined by met4 spines on the left and bottom plate nets by met3 spines on
    # the right, so that no track crosses a spine of its own layer.
    tops = list(dict.fromkeys(nets[0] for nets in array.devices.values()))
    bottoms = list(dict.fromkeys(nets[1] for nets in array.devices.values()))
    spines = {}
    edge = snap(hole[0] - RING_WIDTH - RING_CLEARANCE)
    for net in tops:
        if len(tracks[net]) > 1:
            spines[net] = (snap(edge - SPINE_WIDTH), edge)
            edge = snap(edge - SPINE_WIDTH - TRACK_SPACE)
    left = edge
    edge = snap(hole[2] + RING_WIDTH + RING_CLEARANCE)
    for net in bottoms:
        if len(tracks[net]) > 1:
            spines[net] = (edge, snap(edge + SPINE_WIDTH))
            edge = snap(edge + SPINE_WIDTH + TRACK_SPACE)
    right = edge

    reach = {}
    for row, offset in zip(array.rows, offsets):
        units = row.strip()
        shift = snap((longest - len(units)) * array.pitch / 2)
        for position, letter in enumerate(units):
            x1 = snap(shift + position * array.pitch)
            for net in array.devices[letter]:
                low, high = reach.get(net, (x1, x1 + array.width))
                reach[net] = (min(low, x1), max(high, snap(x1 + array.width)))

    pins = {}
    for net in tops:
        layer, spine_layer = "met3", "met4"
        start = spines[net][0] if net in spines else snap(left - tech.MET3_WIDTH)
        for low, high in tracks[net]:
            rect(layout, top, layer, start, low, reach[net][1], high)
            if net in spines:
                via3s(layout, top, (spines[net][0], low, spines[net][1], high))
        pins[net] = _pin(net, spines, tracks, spine_layer, layer, start)
    for net in bottoms:
        layer, spine_layer = "met4", "met3"
        stop = spines[net][1] if net in spines else snap(right + tech.MET4_WIDTH)
        for low, high in tracks[net]:
            rect(layout, top, layer, reach[net][0] - PLATE_ENCL, low, stop, high)
            if net in spines:
                via3s(layout, top, (spines[net][0], low, spines[net][1], high))
        pins[net] = _pin(net, spines, tracks, spine_layer, layer, snap(stop - 2 * tech.MET4_WIDTH))
    # a plate net that is the bulk lands on the ring where its tracks cross it
    if array.bulk in tracks:
        side, layer = (hole[0] - RING_WIDTH, "met3") if array.bulk in tops else (hole[2], "met4")
        for low, high in tracks[array.bulk]:
            ring_stack(layout, top, (side, low, side + RING_WIDTH, high), layer)
    for net, (x1, x2) in spines.items():
        layer = "met4" if net in tops else "met3"
        rect(layout, top, layer, x1, min(s[0] for s in tracks[net]), x2, max(s[1] for s in tracks[net]))
    return top, hole, plates, pins


def _pin(net, spines, tracks, spine_layer, layer, start):
    """Halfway up a spine, or at the outer end of a lone track."""
    spans = tracks[net]
    if net in spines:
        x1, x2 = spines[net]
        middle = floor_grid((min(s[0] for s in spans) + max(s[1] for s in spans)) / 2)
        half = (x2 - x1) / 2
        return (spine_layer, (x1, snap(middle - half), x2, snap(middle + half)))
    low, high = spans[0]
    return (layer, (start, low, snap(start + 2 * tech.MET3_WIDTH), high))
