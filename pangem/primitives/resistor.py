# ==================================================================
# resistor.py  res_high_po unit arrays placed from pattern strings
# ==================================================================
from dataclasses import dataclass

from .. import tech
from ..layout import centred_count, cut_row, floor_grid, rect
from ..tech import snap
from .array import BALLAST_WIDTH, _ballast, _vias
from .guard_ring import RING_WIDTH
from .units import LETTER, NET, check_number, matched_groups, unit_rows

# Magic reads a body 0.08 um shorter at each end, as the kit's generator draws the marker, and holds
# what is left to 0.35 um (P+ poly.1a).
MIN_LENGTH = 0.51         # um
MAX_LENGTH = 100.0        # um
MAX_UNITS = 400           # units of one cell, dummies included
MAX_DUMMIES = 4
MAX_ROWS = 32
MAX_TRACK_WIDTH = 10.0    # um
MAX_SPACE = 10.0          # um
MAX_BALLAST = 2000        # squares
SPINES = ("side", "centre")

# ------------------------------------------------------------------
# Vertical plan of a row, body from y = 0 to its length
# ------------------------------------------------------------------

TRACK_INSET = 0.10        # first track from the body's end, over the head
ROW_SPACE = 0.60          # met1 and met2 between the tracks of neighbouring rows
RING_CLEARANCE = 1.00     # resistor poly to the ring's tap, well past poly.9
METAL_CLEARANCE = 0.50    # met1 to the ring, past m1.3b beside wide heads
SPINE_WIDTH = 0.80        # least met1 spine
CENTRE_SPACE = 0.40       # m3.3cd between centre spines


def _via2s(layout, cell, box):
    """via2 where a met2 track crosses a met3 spine, enclosed as via2.4, via2.4a and m3.4 ask."""
    x1, y1, x2, y2 = box
    margin = max(tech.MET2_VIA2_ENCL_DIR, tech.MET3_VIA2_ENCL)
    columns, first_x = centred_count(x2 - x1, tech.VIA2_SIZE, tech.VIA2_SPACE, margin)
    rows, first_y = centred_count(y2 - y1, tech.VIA2_SIZE, tech.VIA2_SPACE, margin)
    if not columns or not rows:
        raise ValueError(f"no via2 fits in ({x1}, {y1}) to ({x2}, {y2})")
    for column in range(columns):
        for row in range(rows):
            x = floor_grid(x1 + first_x + column * (tech.VIA2_SIZE + tech.VIA2_SPACE))
            y = floor_grid(y1 + first_y + row * (tech.VIA2_SIZE + tech.VIA2_SPACE))
            rect(layout, cell, "via2", x, y, x + tech.VIA2_SIZE, y + tech.VIA2_SIZE)


@dataclass(frozen=True)
class ResistorArray:
    width: float                  # body width, one of the kit's widths
    length: float                 # body length between the heads
    rows: tuple                   # one pattern a row, a letter a unit
    devices: dict                 # letter to its two nets, or to the nodes of a series chain
    matched: tuple = ()           # groups of members, each member a frozenset of letters
    dummies: int = 1              # dummy units at each end of every row, tied to the bulk
    bulk: str = "vss"
    space: float = 0.50           # body to body within a row
    track_width: object = 0.80    # met2 tracks, one width or a table by net
    ballast: dict = None          # net to met2 squares between its track and its pin
    spines: object = "side"       # met1 spines outside the ring, or met3 spines over the array's centre,
                                  # "centre" or their nets from left to right

    def __post_init__(self):
        if isinstance(self.width, bool) or not isinstance(self.width, (int, float)):
            raise ValueError(f"width must be a number in um, not {self.width!r}")
        if not any(abs(self.width - kit) < 1e-9 for kit in tech.RES_WIDTHS):
            least = min(tech.RES_WIDTHS)
            rule = " (P+ poly.1a)" if self.width < least else ""
            raise ValueError(f"width {self.width} um is not one that the kit models, "
                             f"which are {', '.join(map(str, tech.RES_WIDTHS))} um{rule}")
        check_number("length", self.length, MIN_LENGTH, MAX_LENGTH)
        check_number("space", self.space, tech.RES_SPACE, MAX_SPACE)
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) \
                or not 0 <= self.dummies <= MAX_DUMMIES:
            raise ValueError(f"dummies must be a whole number from 0 to {MAX_DUMMIES}, not {self.dummies!r}")
        if not isinstance(self.bulk, str) or not NET.match(self.bulk):
            raise ValueError(f"bulk must be a lower-case net name, not {self.bulk!r}")
        self._check_devices()
        self._check_rows()
        object.__setattr__(self, "matched", matched_groups(self.matched, self.devices))
        if self.matched and not self.dummies:
            raise ValueError("a matched array must close its rows with dummies, so dummies must be at least 1")
        self._check_tracks()
        self._check_ballast()
        if isinstance(self.spines, (list, tuple)):
            order = list(self.spines)
            joined = self.joined()
            if sorted(order) != sorted(joined) or len(set(order)) != len(order):
                raise ValueError(f"spines must name each joined net once, {', '.join(sorted(joined))}, "
                                 f"not {order!r}")
            object.__setattr__(self, "spines", tuple(order))
        elif self.spines not in SPINES:
            raise ValueError(f"spines must be one of {SPINES} or a list of nets, not {self.spines!r}")
        if self.spines != "side":
            least = tech.VIA2_SIZE + 2 * tech.MET2_VIA2_ENCL_DIR
            narrow = sorted(net for net, width in self.track_width.items() if width < least - 1e-9)
            if narrow:
                raise ValueError(f"track_width of {', '.join(narrow)} cannot hold a via2 under a centre spine, "
                                 f"which needs {least} um")

    # --------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------

    def _check_devices(self):
        if not isinstance(self.devices, dict) or not self.devices:
            raise ValueError("devices must map capital letters to their nets")
        for letter, nets in self.devices.items():
            if not isinstance(letter, str) or not LETTER.match(letter):
                raise ValueError(f"device name {letter!r} must be one capital letter")
            if not isinstance(nets, (tuple, list)) or len(nets) < 2 \
                    or not all(isinstance(net, str) and NET.match(net) for net in nets):
                raise ValueError(f"device {letter} must give two or more lower-case net names")
            if len(set(nets)) != len(nets):
                raise ValueError(f"device {letter} names a net twice in {list(nets)}")
        seen = {}
        for letter, nets in self.devices.items():
            links = [frozenset(pair) for pair in zip(nets, nets[1:])]
            for link in links:
                if link in seen:
                    raise ValueError(f"devices {seen[link]} and {letter} both have a unit between "
                                     f"{' and '.join(sorted(link))}, so their units cannot be told apart")
                seen[link] = letter
        count = {}
        for nets in self.devices.values():
            for net in nets:
                count[net] = count.get(net, 0) + 1
        for letter, nets in self.devices.items():
            if self.bulk in nets[1:-1]:
                raise ValueError(f"the bulk net {self.bulk} is an inner node of the chain {letter}, where the "
                                 f"dummies and the ring would short the chain")
            shared = [net for net in nets[1:-1] if count[net] > 1]
            if shared:
                raise ValueError(f"net {shared[0]} is an inner node of the chain {letter} and is used elsewhere")
        if self.width > tech.WIDE_METAL and self.space < tech.MET1_WIDE_SPACE - 1e-9:
            raise ValueError(f"space {self.space} um is below the {tech.MET1_WIDE_SPACE} um that the met1 over "
                             f"heads wider than {tech.WIDE_METAL} um needs (m1.3b)")

    def _check_rows(self):
        rows = unit_rows(self.rows, self.devices, self.pitch, "resistor", MAX_ROWS, MAX_UNITS, self.dummies)
        object.__setattr__(self, "rows", rows)
        for letter, nets in self.devices.items():
            count = self.units(letter)
            if len(nets) > 2 and count != len(nets) - 1:
                raise ValueError(f"device {letter} is a chain of {len(nets) - 1} units in series, "
                                 f"but the rows place {count}")

    def _check_tracks(self):
        nets = set(self.nets())
        widths = self.track_width if isinstance(self.track_width, dict) \
            else {net: self.track_width for net in self.nets()}
        if isinstance(self.track_width, dict):
            unknown = sorted(set(widths) - nets)
            missing = sorted(nets - set(widths))
            if unknown or missing:
                raise ValueError(f"track_width must give one width for each net, not {sorted(widths)} "
                                 f"for {sorted(nets)}")
        least = tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR
        for net, width in widths.items():
            check_number(f"track_width of {net}", width, least, MAX_TRACK_WIDTH)
        object.__setattr__(self, "track_width", dict(widths))

    def _check_ballast(self):
        ballast = {} if self.ballast is None else self.ballast
        if not isinstance(ballast, dict):
            raise ValueError(f"ballast must map nets to squares, not {ballast!r}")
        if len(ballast) > 1:
            raise ValueError(f"ballast names {len(ballast)} nets, and one run up the side holds one")
        for net, squares in ballast.items():
            if net not in self.nets() or net == self.bulk:
                raise ValueError(f"ballast names {net!r}, which is no signal net of the array")
            if isinstance(squares, bool) or not isinstance(squares, int) or not 1 <= squares <= MAX_BALLAST:
                raise ValueError(f"ballast of {net} must be a whole number of squares from 1 to {MAX_BALLAST}, "
                                 f"not {squares!r}")
        object.__setattr__(self, "ballast", dict(ballast))

    # --------------------------------------------------------------
    # Counts
    # --------------------------------------------------------------

    @property
    def pitch(self):
        return snap(self.width + self.space)

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def series(self, letter):
        return len(self.devices[letter]) > 2

    def nets(self):
        found = [net for nets in self.devices.values() for net in nets]
        if self.dummies:
            found.append(self.bulk)
        return list(dict.fromkeys(found))

    def joined(self):
        """Nets with tracks in more than one place, which a spine joins; the bulk where a device uses it."""
        places = {}
        for units in self.placed():
            for net in dict.fromkeys(bottom for _, _, bottom in units):
                places[net] = places.get(net, 0) + 1
            for net in dict.fromkeys(top for _, top, _ in units):
                places[net] = places.get(net, 0) + 1
        found = [net for net in self.nets() if places.get(net, 0) > 1 and net != self.bulk]
        if self.bulk in places and any(self.bulk in nets for nets in self.devices.values()):
            found.insert(len(found) // 2, self.bulk)
        return found

    def placed(self):
        """Each row's units from the left as (letter, top net, bottom net), dummies as None."""
        seen = {}
        rows = []
        for row in self.rows:
            units = [(None, self.bulk, self.bulk)] * self.dummies
            for letter in row.strip():
                nets = self.devices[letter]
                if self.series(letter):
                    # Chain units alternate, so that neighbours in the chain share a side.
                    index = seen.get(letter, 0)
                    seen[letter] = index + 1
                    first, second = nets[index], nets[index + 1]
                    top, bottom = (first, second) if index % 2 == 0 else (second, first)
                else:
                    top, bottom = nets[0], nets[-1]
                units.append((letter, top, bottom))
            units += [(None, self.bulk, self.bulk)] * self.dummies
            rows.append(units)
        return rows


# ------------------------------------------------------------------
# One unit
# ------------------------------------------------------------------

def _head(layout, cell, x, low, high):
    """Licon slots, li1 and mcons over one head, from low to high in y; returns the met1 pad."""
    width = high - low
    slots, first = centred_count(x[1] - x[0], tech.RES_SLOT_WIDTH, tech.RES_SLOT_SPACE, tech.RES_SLOT_ENCL)
    inset = floor_grid((width - tech.RES_SLOT_LENGTH) / 2)
    for index in range(slots):
        left = x[0] + first + index * (tech.RES_SLOT_WIDTH + tech.RES_SLOT_SPACE)
        rect(layout, cell, "licon", left, low + inset, left + tech.RES_SLOT_WIDTH,
             low + inset + tech.RES_SLOT_LENGTH)
    rect(layout, cell, "li", x[0], low, x[1], high)
    margin = tech.MET1_MCON_ENCL_DIR
    columns, first_x = centred_count(x[1] - x[0], tech.MCON_SIZE, tech.MCON_SPACE, margin)
    rows, first_y = centred_count(width, tech.MCON_SIZE, tech.MCON_SPACE, margin)
    for column in range(columns):
        for row in range(rows):
            left = floor_grid(x[0] + first_x + column * (tech.MCON_SIZE + tech.MCON_SPACE))
            bottom = floor_grid(low + first_y + row * (tech.MCON_SIZE + tech.MCON_SPACE))
            rect(layout, cell, "mcon", left, bottom, left + tech.MCON_SIZE, bottom + tech.MCON_SIZE)
    return slots


# ------------------------------------------------------------------
# Tracks of a row
# ------------------------------------------------------------------

def _stack(nets, widths, start, direction):
    """Tracks stacked from start away from the body, each as (low, high) by net."""
    tracks = {}
    edge = start
    for net in nets:
        far = snap(edge + direction * widths[net])
        tracks[net] = (min(edge, far), max(edge, far))
        space = tech.MET2_WIDE_SPACE if widths[net] > tech.WIDE_METAL else tech.MET2_SPACE
        edge = snap(far + direction * max(space, tech.MET2_WIDE_SPACE))
    return tracks


def row_plan(array, units):
    """Tracks above and below one row, by net, with the body from 0 to the length."""
    widths = array.track_width
    below = list(dict.fromkeys(bottom for _, _, bottom in units))
    above = list(dict.fromkeys(top for _, top, _ in units))
    head = tech.RES_HEAD
    low = _stack(below, widths, -TRACK_INSET, -1)
    high = _stack(above, widths, snap(array.length + TRACK_INSET), 1)
    floor = min([-head] + [span[0] for span in low.values()])
    ceiling = max([array.length + head] + [span[1] for span in high.values()])
    return low, high, floor, ceiling


# ------------------------------------------------------------------
# The array: rows stacked upwards, nets joined by spines on the left
# ------------------------------------------------------------------

def draw(layout, array, name):
    """Draw the array into a new flat cell, and return it with the ring outline, the poly box and pins."""
    top = layout.create_cell(name)
    rows = array.placed()
    widths = array.track_width
    head = tech.RES_HEAD
    longest = max(len(units) for units in rows)
    span = snap(longest * array.pitch - array.space)

    # rows stacked upwards, each centred on the widest
    # Rows stand at one pitch whatever tracks each carries, so that a pattern symmetric in rows keeps
    # its centroid.
    plans = [row_plan(array, units) for units in rows]
    pitch = snap(max(plan[3] for plan in plans) - min(plan[2] for plan in plans) + ROW_SPACE)
    offsets = [snap(index * pitch) for index in range(len(rows))]

    tracks = {}
    bodies = []
    for units, (low, high, floor, ceiling), offset in zip(rows, plans, offsets):
        shift = snap((longest - len(units)) * array.pitch / 2)
        for position, (letter, top_net, bottom_net) in enumerate(units):
            left = snap(shift + position * array.pitch)
            right = snap(left + array.width)
            body = (left, offset, right, snap(offset + array.length))
            bodies.append((letter, body))
            rect(layout, top, "poly", left, offset - head, right, offset + array.length + head)
            rect(layout, top, "polyres", *body)
            _head(layout, top, (left, right), snap(offset - head), offset)
            _head(layout, top, (left, right), body[3], snap(body[3] + head))

            # each head's met1 runs over its head out to its own track
            for net, spans, inner, outer in ((bottom_net, low, offset, snap(offset - head)),
                                             (top_net, high, body[3], snap(body[3] + head))):
                track = (snap(offset + spans[net][0]), snap(offset + spans[net][1]))
                extent = (min(inner, outer, track[0]), max(inner, outer, track[1]))
                rect(layout, top, "met1", left, extent[0], right, extent[1])
                _vias(layout, top, left, track[0], right, track[1])
        for spans in (low, high):
            for net, (bottom, ceiling_y) in spans.items():
                tracks.setdefault(net, []).append((snap(offset + bottom), snap(offset + ceiling_y)))

    # implants and markers over every unit
    poly = (0.0, -head, span, snap(offsets[-1] + array.length + head))
    for layer, grow in (("rpm", tech.RPM_ENCL), ("npc", tech.NPC_RES_ENCL), ("psdm", tech.PSDM_RES_ENCL)):
        rect(layout, top, layer, poly[0] - grow, poly[1] - grow, poly[2] + grow, poly[3] + grow)

    # ring hole around the units and their tracks
    lowest = min(span_[0] for spans in tracks.values() for span_ in spans)
    highest = max(span_[1] for spans in tracks.values() for span_ in spans)
    clearance = RING_CLEARANCE
    hole = (snap(-clearance), snap(min(poly[1] - clearance, lowest - METAL_CLEARANCE)),
            snap(span + clearance), snap(max(poly[3] + clearance, highest + METAL_CLEARANCE)))

    # Spines stand outside the ring on met1, or over the middle of the array on met3, where every row
    # is fed from its centre and the wiring to the far units is halved.
    joined = list(array.spines) if isinstance(array.spines, tuple) else array.joined()
    spines = {}
    centre = array.spines != "side"
    if centre:
        halves = {net: max(SPINE_WIDTH, widths[net]) / 2 for net in joined}
        total = sum(2 * half for half in halves.values()) + (len(joined) - 1) * CENTRE_SPACE
        edge = floor_grid(span / 2 - total / 2)
        for net in joined:
            spines[net] = (edge, snap(edge + 2 * halves[net]))
            edge = snap(spines[net][1] + CENTRE_SPACE)
        left = snap(hole[0] - RING_WIDTH - tech.MET1_WIDE_SPACE - 2 * tech.MET2_VIA_ENCL_DIR - tech.VIA_SIZE)
    else:
        edge = hole[0] - RING_WIDTH
        for net in joined:
            half = max(SPINE_WIDTH, widths[net]) / 2
            middle = snap(edge - tech.MET1_WIDE_SPACE - half)
            spines[net] = (snap(middle - half), snap(middle + half))
            edge = spines[net][0]
        left = edge if spines else snap(hole[0] - RING_WIDTH - tech.MET1_WIDE_SPACE - 2 * tech.MET2_VIA_ENCL_DIR
                                          - tech.VIA_SIZE)
    reach, first = {}, {}
    for units, offset in zip(rows, offsets):
        shift = snap((longest - len(units)) * array.pitch / 2)
        for position, (_, top_net, bottom_net) in enumerate(units):
            for net in (top_net, bottom_net):
                x = snap(shift + position * array.pitch)
                reach[net] = max(reach.get(net, 0.0), snap(x + array.width))
                first[net] = min(first.get(net, x), x)
    for net, spans in tracks.items():
        start = spines[net][0] if net in spines else left
        stop = reach[net]
        if centre and net in spines:
            start, stop = min(first[net], spines[net][0]), max(stop, spines[net][1])
        if net == array.bulk and net not in spines or centre and net == array.bulk:
            start = snap(hole[0] - RING_WIDTH)
        for bottom, ceiling_y in spans:
            rect(layout, top, "met2", start, bottom, stop, ceiling_y)
            if net == array.bulk:
                # the bulk's tracks land on the ring where they cross it
                _vias(layout, top, snap(hole[0] - RING_WIDTH), bottom, hole[0], ceiling_y)
            if net in spines and centre:
                _via2s(layout, top, (spines[net][0], bottom, spines[net][1], ceiling_y))
            elif net in spines:
                _vias(layout, top, spines[net][0], bottom, spines[net][1], ceiling_y)
        if net in spines:
            rect(layout, top, "met3" if centre else "met1", spines[net][0], min(s[0] for s in spans),
                 spines[net][1], max(s[1] for s in spans))

    # pins: halfway up a spine, or at the left end of a lone track
    pins = {}
    for net, spans in tracks.items():
        if net == array.bulk and net not in spines:
            continue
        if net in spines:
            x1, x2 = spines[net]
            low_y, high_y = min(s[0] for s in spans), max(s[1] for s in spans)
            middle = floor_grid((low_y + high_y) / 2)
            half = min((x2 - x1) / 2, (high_y - low_y) / 2)
            pins[net] = ("met3" if centre else "met1", (x1, snap(middle - half), x2, snap(middle + half)))
        else:
            bottom, ceiling_y = spans[0]
            pins[net] = ("met2", (left, bottom, snap(left + tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR),
                                  ceiling_y))
    for net, squares in sorted(array.ballast.items()):
        spans = tracks[net]
        anchor = spines[net] if net in spines else (left, left)
        pins[net] = ("met2", _ballast(layout, top, spans[len(spans) // 2], anchor[0], squares,
                                      hole[1], hole[3]))
    return top, hole, bodies, pins
