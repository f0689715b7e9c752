# ==================================================================
# pnp.py  pnp_05v5 unit arrays in one shared n-well base
# ==================================================================
from dataclasses import dataclass

from .. import tech
from ..layout import centred_count, floor_grid, rect
from ..tech import snap
from .array import _vias
from .guard_ring import RING_WIDTH
from .guard_ring import draw as ring
from .guard_ring import tap_distance
from .units import LETTER, NET, check_number, matched_groups, unit_rows

MAX_UNITS = 400           # units of one cell, dummies included
MAX_ROWS = 32
MAX_DUMMIES = 2           # rings of dummy units round the core
MAX_SPACE = 10.0          # um
MAX_TRACK_WIDTH = 5.0     # um

# ------------------------------------------------------------------
# Plan of a unit, emitter from (0, 0) to its side
# ------------------------------------------------------------------

TRACK_GAP = 0.40          # emitter pad to the first track of its channel, and last track to the next row
BASE_CLEARANCE = 1.00     # emitters and tracks to the base ring's hole
COLLECTOR_CLEARANCE = 1.00  # nwell to the collector ring's hole, well past the p tap to nwell space
SPINE_WIDTH = 0.80


@dataclass(frozen=True)
class PnpArray:
    emitter: float                # side of each square emitter, one that the kit models
    rows: tuple                   # the core pattern, one string a row, a letter a unit
    devices: dict                 # letter to the net of its emitters
    matched: tuple = ()           # groups of members, each member a frozenset of letters
    dummies: int = 1              # rings of dummy units round the core, emitters on the base
    base: str = "b"               # the shared n-well and its tap ring
    bulk: str = "vss"             # the collector, the substrate ring
    space: float = 1.50           # emitter to emitter in a row
    track_width: float = 0.50     # met2 tracks in the channel above each row

    def __post_init__(self):
        if isinstance(self.emitter, bool) or not isinstance(self.emitter, (int, float)) \
                or not any(abs(self.emitter - kit) < 1e-9 for kit in tech.PNP_EMITTERS):
            raise ValueError(f"emitter {self.emitter!r} um is not one that the kit models, which are "
                             f"{' and '.join(f'{side} x {side}' for side in tech.PNP_EMITTERS)} um "
                             f"(sky130_fd_pr__pnp_05v5_W0p68L0p68 and _W3p40L3p40)")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) \
                or not 0 <= self.dummies <= MAX_DUMMIES:
            raise ValueError(f"dummies must be a whole number from 0 to {MAX_DUMMIES}, not {self.dummies!r}")
        check_number("space", self.space, 2 * tech.PNPID_ENCL + tech.MET1_WIDE_SPACE, MAX_SPACE)
        check_number("track_width", self.track_width, tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR,
                     MAX_TRACK_WIDTH)
        for name in ("base", "bulk"):
            if not isinstance(getattr(self, name), str) or not NET.match(getattr(self, name)):
                raise ValueError(f"{name} must be a lower-case net name, not {getattr(self, name)!r}")
        if self.base == self.bulk:
            raise ValueError(f"base and bulk are both {self.base}, and the well must stand apart from the "
                             f"substrate")
        self._check_devices()
        object.__setattr__(self, "rows", unit_rows(self.rows, self.devices, self.pitch, "pnp", MAX_ROWS,
                                                   MAX_UNITS, self.dummies, rings=True))
        lengths = {len(row) for row in self.rows}
        if len(lengths) > 1:
            raise ValueError(f"rows must be of one length, so that the dummies close a rectangle, "
                             f"not {sorted(lengths)}")
        total = (len(self.rows) + 2 * self.dummies) * (len(self.rows[0]) + 2 * self.dummies)
        if total > MAX_UNITS:
            raise ValueError(f"{total} units is above the largest cell of {MAX_UNITS} units")
        object.__setattr__(self, "matched", matched_groups(self.matched, self.devices))
        if self.matched and not self.dummies:
            raise ValueError("a matched array must be ringed by dummies, so dummies must be at least 1")

        # The base ring is the only n tap of the emitters, which Magic holds within LU.3 of it.
        span, height = self.extent()
        hole = (-BASE_CLEARANCE, -BASE_CLEARANCE, span + BASE_CLEARANCE, height + BASE_CLEARANCE)
        if tap_distance(hole, (0.0, 0.0, span, height)) > tech.TAP_DISTANCE + 1e-9:
            raise ValueError(f"the middle emitter lies more than {tech.TAP_DISTANCE} um from the base ring "
                             f"(LU.3), so the array must be narrower in x or in y")

    def _check_devices(self):
        if not isinstance(self.devices, dict) or not self.devices:
            raise ValueError("devices must map capital letters to emitter nets")
        seen = {}
        for letter, net in self.devices.items():
            if not isinstance(letter, str) or not LETTER.match(letter):
                raise ValueError(f"device name {letter!r} must be one capital letter")
            if not isinstance(net, str) or not NET.match(net):
                raise ValueError(f"device {letter} must give its emitter net as a lower-case name, not {net!r}")
            if net in (self.base, self.bulk):
                raise ValueError(f"device {letter} puts its emitters on {net}, which the well or the "
                                 f"substrate carries")
            if net in seen:
                raise ValueError(f"devices {seen[net]} and {letter} share the emitter net {net}, "
                                 f"so their units cannot be told apart")
            seen[net] = letter

    @property
    def pitch(self):
        return snap(self.emitter + self.space)

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def channels(self):
        """The nets of each row's channel, in their order from the row upwards."""
        return [list(dict.fromkeys(row)) for row in self.grid()]

    @property
    def row_pitch(self):
        deepest = max(len(nets) for nets in self.channels())
        return snap(self.emitter + 2 * TRACK_GAP + deepest * (self.track_width + tech.MET2_WIDE_SPACE)
                    - tech.MET2_WIDE_SPACE)

    def extent(self):
        """Width and height from the first emitter's corner to the far units and the top track."""
        grid, channels = self.grid(), self.channels()
        width = snap(len(grid[0]) * self.pitch - self.space)
        top = len(channels[-1]) * (self.track_width + tech.MET2_WIDE_SPACE) - tech.MET2_WIDE_SPACE
        return width, snap((len(grid) - 1) * self.row_pitch + self.emitter + TRACK_GAP + top)

    def grid(self):
        """Every unit from the bottom row and the left, dummies included, as its emitter net."""
        width = len(self.rows[0]) + 2 * self.dummies
        ring = [[self.base] * width for _ in range(self.dummies)]
        core = [[self.base] * self.dummies + [self.devices[letter] for letter in row] + [self.base] * self.dummies
                for row in self.rows]
        return ring + core + ring


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def _emitter(layout, cell, x, y, side):
    """Emitter diffusion with its contacts and met1 pad, lower left at (x, y)."""
    rect(layout, cell, "diff", x, y, x + side, y + side)
    enclosure = tech.SDM_DIFF_ENCL
    rect(layout, cell, "psdm", x - enclosure, y - enclosure, x + side + enclosure, y + side + enclosure)
    rect(layout, cell, "pnpid", x - tech.PNPID_ENCL, y - tech.PNPID_ENCL, x + side + tech.PNPID_ENCL,
         y + side + tech.PNPID_ENCL)
    for layer, size, space, margin_x, margin_y in (
            ("licon", tech.LICON_SIZE, tech.LICON_SPACE, tech.DIFF_LICON_ENCL_DIR, tech.LI_LICON_ENCL_DIR),
            ("mcon", tech.MCON_SIZE, tech.MCON_SPACE, tech.MET1_MCON_ENCL_DIR, tech.MET1_MCON_ENCL_DIR)):
        columns, first_x = centred_count(side, size, space, margin_x)
        rows, first_y = centred_count(side, size, space, margin_y)
        for column in range(columns):
            for row in range(rows):
                left = floor_grid(x + first_x + column * (size + space))
                bottom = floor_grid(y + first_y + row * (size + space))
                rect(layout, cell, layer, left, bottom, left + size, bottom + size)
    rect(layout, cell, "li", x, y, x + side, y + side)


def draw(layout, array, name):
    """Draw the array into a new flat cell, and return it with the collector ring's hole, emitters and pins."""
    top = layout.create_cell(name)
    grid = array.grid()
    side = array.emitter
    width = array.track_width
    step = width + tech.MET2_WIDE_SPACE

    # channels above each row hold a track for each net of the row, at one pitch for every row
    channels = array.channels()
    row_pitch = array.row_pitch
    span = array.extent()[0]

    tracks, emitters = {}, []
    for index, row in enumerate(grid):
        y = snap(index * row_pitch)
        spans = {}
        for order, net in enumerate(channels[index]):
            low = snap(y + side + TRACK_GAP + order * step)
            spans[net] = (low, snap(low + width))
            tracks.setdefault(net, []).append(spans[net])
        for column, net in enumerate(row):
            x = snap(column * array.pitch)
            _emitter(layout, top, x, y, side)
            emitters.append((net, (x, y, snap(x + side), snap(y + side))))
            low, high = spans[net]
            rect(layout, top, "met1", x, y, snap(x + side), high)
            _vias(layout, top, x, low, snap(x + side), high)

    # base ring round the units, inside the shared well
    highest = max(span_[1] for spans in tracks.values() for span_ in spans)
    hole = (snap(-BASE_CLEARANCE), snap(-BASE_CLEARANCE), snap(span + BASE_CLEARANCE),
            snap(highest + BASE_CLEARANCE))
    base = ring(layout, top, hole, net=array.base, diffusion=(), implant="nsdm")
    well = tech.NWELL_TAP_ENCL + tech.SDM_DIFF_ENCL
    nwell = (snap(base[0] - well), snap(base[1] - well), snap(base[2] + well), snap(base[3] + well))
    rect(layout, top, "nwell", *nwell)
    outline = tuple(snap(value + sign * COLLECTOR_CLEARANCE) for value, sign in zip(nwell, (-1, -1, 1, 1)))

    # spines outside the collector ring, tracks running out to them
    joined = [net for net in dict.fromkeys(net for row in grid for net in row)
              if net != array.base and len(tracks[net]) > 1]
    spines = {}
    edge = snap(outline[0] - RING_WIDTH)
    for net in joined:
        spines[net] = (snap(edge - tech.MET1_WIDE_SPACE - SPINE_WIDTH), snap(edge - tech.MET1_WIDE_SPACE))
        edge = spines[net][0]
    left = edge if spines else snap(edge - tech.MET1_WIDE_SPACE - 2 * tech.MET2_VIA_ENCL_DIR - tech.VIA_SIZE)
    reach = {}
    for row in grid:
        for column, net in enumerate(row):
            reach[net] = max(reach.get(net, 0.0), snap(column * array.pitch + side))

    pins = {}
    for net, spans in tracks.items():
        start = spines[net][0] if net in spines else left
        if net == array.base:
            # the dummies' emitters land on the base ring where their tracks cross it
            start = snap(base[0])
        for low, high in spans:
            rect(layout, top, "met2", start, low, reach[net], high)
            if net == array.base:
                _vias(layout, top, start, low, hole[0], high)
            if net in spines:
                _vias(layout, top, spines[net][0], low, spines[net][1], high)
        if net in spines:
            x1, x2 = spines[net]
            rect(layout, top, "met1", x1, min(s[0] for s in spans), x2, max(s[1] for s in spans))
            middle = floor_grid((min(s[0] for s in spans) + max(s[1] for s in spans)) / 2)
            half = (x2 - x1) / 2
            pins[net] = ("met1", (x1, snap(middle - half), x2, snap(middle + half)))
        elif net != array.base:
            low, high = spans[0]
            pins[net] = ("met2", (left, low, snap(left + tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR), high))
    return top, outline, emitters, pins
