# ==================================================================
# array.py  Matched nfet_01v8 arrays placed from pattern strings
# ==================================================================
import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from ..layout import centred_count, cut_row, floor_grid, rect, to_dbu
from ..tech import snap
from .guard_ring import RING_WIDTH
from .units import LETTER, NET, matched_groups
from .rows import (BAR_HIGH, CONTACT_Y, MAX_DUMMIES, MAX_ROWS, VIA_STRIPE_HALF, check_count, check_gates,
                   check_lengths, dummy_tie, strip_contacts, strip_plan)

MAX_UNIT_FINGERS = 64
MAX_TRACK_WIDTH = 5.0     # um
MAX_BALLAST = 2000        # squares
GATE_CONTACTS = ("one", "both")
ROUTINGS = ("tracks", "bands")
MAX_SPINE_WIDTH = 10.0    # um


def gap(length):
    """Diffusion between gates of an array row, wide enough for a contact bar on every unit."""
    pad = tech.LICON_SIZE + 2 * tech.POLY_LICON_ENCL
    least = pad + tech.POLY_SPACE - length
    return snap(max(2 * tech.LICON_GATE_SPACE + tech.LICON_SIZE, math.ceil(round(least / tech.GRID, 6)) * tech.GRID))


# the shared length checks, one finger width at a time
@dataclass
class _Finger:
    width: float
    length: float
    track_width: float


def _check_unit(name, value, least):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    if value > MAX_UNIT_FINGERS:
        raise ValueError(f"{name} must be at most {MAX_UNIT_FINGERS}, not {value}")
    if least == 2 and value % 2:
        raise ValueError(f"{name} must be an even number, not {value}, or a table by device "
                         f"where an odd unit stands alone in its island")


@dataclass(frozen=True)
class MatchedArray:
    width: object                 # per finger, or a table of them by device
    length: float
    unit_fingers: object          # fingers of one unit, or a table of them by device
    rows: tuple                   # one pattern a row, a space breaking the diffusion
    devices: dict                 # letter to (drain, gate, source)
    matched: tuple = ()           # groups of members, each member a frozenset of letters
    rf: tuple = ()                # letters whose gates the guard ring must hold
    dummies: int = 1              # dummy gates at each end of every diffusion row
    bulk: str = "vss"
    track_width: float = 0.40
    gate_contacts: str = "one"    # "both" adds a lower gate bar, strapped round each island
    gate_resistance: tuple = ()   # letters held to the extracted gate-resistance limit
    ballast: dict = field(default_factory=dict)   # net to met2 squares between its tracks and its pin
    routing: str = "tracks"       # "bands" runs sources and drains over the diffusion
    spine_width: float = 0.0      # met1 spines joining the rows, the track width where 0
    right_spines: tuple = ()      # nets whose spine stands on the right, mirroring those on the left
    crossed: bool = False         # tracks that the row's mirror exchanges cross at its middle

    def __post_init__(self):
        check_count(self, "dummies", 1, MAX_DUMMIES)
        widths = self.width.values() if isinstance(self.width, dict) else [self.width]
        for width in widths:
            check_lengths(_Finger(width, self.length, self.track_width), ("width", "length", "track_width"))
        if self.routing not in ROUTINGS:
            raise ValueError(f"routing must be one of {ROUTINGS}, not {self.routing!r}")
        if self.routing == "bands" and self.gate_contacts != "both":
            raise ValueError("routing 'bands' is drawn with the lower gate bars only, "
                             "so gate_contacts must be 'both'")
        if self.spine_width:
            if isinstance(self.spine_width, bool) or not isinstance(self.spine_width, (int, float)) \
                    or abs(snap(self.spine_width) - self.spine_width) > 1e-9:
                raise ValueError(f"spine_width must be a number in um on the {tech.GRID} um grid, "
                                 f"not {self.spine_width!r}")
            if not self.track_width - 1e-9 <= self.spine_width <= MAX_SPINE_WIDTH + 1e-9:
                raise ValueError(f"spine_width {self.spine_width} um must lie from the track width "
                                 f"{self.track_width} um to {MAX_SPINE_WIDTH} um")
        if self.track_width < tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR - 1e-9:
            raise ValueError(f"track_width {self.track_width} um cannot hold a via")
        if self.track_width > MAX_TRACK_WIDTH + 1e-9:
            raise ValueError(f"track_width {self.track_width} um is above the widest track {MAX_TRACK_WIDTH} um")
        if self.gate_contacts not in GATE_CONTACTS:
            raise ValueError(f"gate_contacts must be one of {GATE_CONTACTS}, not {self.gate_contacts!r}")
        self._check_devices()
        self._check_units()
        self._check_widths()
        self._check_rows()
        object.__setattr__(self, "matched", matched_groups(self.matched, self.devices))
        object.__setattr__(self, "rf", self._rf(self.rf, "rf"))
        object.__setattr__(self, "gate_resistance", self._rf(self.gate_resistance, "gate_resistance"))
        self._check_ballast()
        nets = {net for letters in self.devices.values() for net in letters}
        if not isinstance(self.right_spines, (list, tuple)) or not set(self.right_spines) <= nets:
            raise ValueError(f"right_spines must list nets of the array, not {self.right_spines!r}")
        object.__setattr__(self, "right_spines", tuple(self.right_spines))
        if not isinstance(self.crossed, bool):
            raise ValueError(f"crossed must be true or false, not {self.crossed!r}")
        if self.crossed:
            self.exchange()

    def exchange(self):
        """Nets that the mirror of a crossed array's row exchanges, each to its partner.

        The row read backwards must place each device's partner where the device stands, and the
        partners' nets must pair up alike in every device; one pair of gate nets may cross."""
        if self.routing != "tracks" or len(self.rows) != 1 or self.gate_contacts != "one":
            raise ValueError("crossed tracks need one row with routing 'tracks' and gate_contacts 'one'")
        row = self.rows[0]
        islands = row.split()
        if len(islands) % 2:
            raise ValueError(f"crossed tracks cross between islands, and row '{row}' has {len(islands)}")
        letters = row.replace(" ", "")
        partner = {}
        for letter, other in zip(letters, reversed(letters)):
            if partner.setdefault(letter, other) != other:
                raise ValueError(f"row '{row}' read backwards does not mirror device {letter} onto one partner")
        if [len(island) for island in islands] != [len(island) for island in reversed(islands)]:
            raise ValueError(f"the islands of row '{row}' do not mirror")
        nets = {}
        for letter, other in partner.items():
            for own, theirs in zip(self.devices[letter], self.devices[other]):
                if nets.setdefault(own, theirs) != theirs:
                    raise ValueError(f"crossed tracks: net {own} mirrors onto both {nets[own]} and {theirs}")
        gates = {device[1] for device in self.devices.values()}
        crossing = sorted({net for net in gates if nets[net] != net})
        if len(crossing) not in (0, 2):
            raise ValueError(f"crossed tracks cross one pair of gate nets, not {', '.join(crossing)}")
        return {net: other for net, other in nets.items() if net != other}

    def _check_units(self):
        counts = self.unit_fingers
        if isinstance(counts, dict):
            unknown = sorted(set(counts) - set(self.devices))
            if unknown:
                raise ValueError(f"unit_fingers names unknown device {', '.join(map(str, unknown))}")
            missing = sorted(set(self.devices) - set(counts))
            if missing:
                raise ValueError(f"unit_fingers gives no count for device {', '.join(missing)}")
            for letter, count in counts.items():
                _check_unit(f"unit_fingers of {letter}", count, 1)
        else:
            _check_unit("unit_fingers", counts, 2)

    def _check_widths(self):
        if isinstance(self.width, dict):
            unknown = sorted(set(self.width) - set(self.devices))
            missing = sorted(set(self.devices) - set(self.width))
            if unknown or missing:
                raise ValueError(f"width must give one finger width for each device, "
                                 f"not {sorted(self.width)} for {sorted(self.devices)}")
        for row in self.rows if isinstance(self.rows, (list, tuple)) else ():
            if isinstance(row, str) and len({self.finger(letter) for letter in row.replace(" ", "")
                                             if letter in self.devices}) > 1:
                raise ValueError(f"row '{row}' mixes finger widths, and a row is drawn at one width")

    def _check_ballast(self):
        if not isinstance(self.ballast, dict):
            raise ValueError(f"ballast must map nets to squares, not {self.ballast!r}")
        sources = {nets[2] for nets in self.devices.values()}
        if len(self.ballast) > 1:
            raise ValueError(f"ballast names {len(self.ballast)} nets, and one run up the side holds one")
        for net, squares in self.ballast.items():
            if net not in sources:
                raise ValueError(f"ballast names {net!r}, which is no source net of the array")
            if isinstance(squares, bool) or not isinstance(squares, int) or not 1 <= squares <= MAX_BALLAST:
                raise ValueError(f"ballast of {net} must be a whole number of squares from 1 to {MAX_BALLAST}, "
                                 f"not {squares!r}")

    def _check_devices(self):
        if not isinstance(self.devices, dict) or not self.devices:
            raise ValueError("devices must map capital letters to (drain, gate, source)")
        for letter, nets in self.devices.items():
            if not isinstance(letter, str) or not LETTER.match(letter):
                raise ValueError(f"device name {letter!r} must be one capital letter")
            if not isinstance(nets, (tuple, list)) or len(nets) != 3 \
                    or not all(isinstance(net, str) and NET.match(net) for net in nets):
                raise ValueError(f"device {letter} must give (drain, gate, source) as lower-case net names")
            if self.bulk in nets:
                raise ValueError(f"device {letter} uses the bulk net {self.bulk}, which only the ring carries")
        seen = {}
        for letter, nets in self.devices.items():
            if tuple(nets) in seen:
                raise ValueError(f"devices {seen[tuple(nets)]} and {letter} have the same nets, "
                                 f"so their gates cannot be told apart")
            seen[tuple(nets)] = letter
        gates = {nets[1] for nets in self.devices.values()}
        strips = {net for nets in self.devices.values() for net in (nets[0], nets[2])}
        if gates & strips:
            # A net has one track, above the row for a gate or below it for a strip.
            raise ValueError(f"net {', '.join(sorted(gates & strips))} is both a gate and a source or drain, "
                             f"so it must be joined outside the array")

    def _check_rows(self):
        rows = self.rows
        if isinstance(rows, list):
            rows = tuple(rows)
            object.__setattr__(self, "rows", rows)
        if not isinstance(rows, tuple) or not rows or not all(isinstance(row, str) and row.strip() for row in rows):
            raise ValueError(f"rows must be a list of pattern strings, not {self.rows!r}")
        if len(rows) > MAX_ROWS:
            raise ValueError(f"{len(rows)} rows is above the largest array of {MAX_ROWS} rows")
        for row in rows:
            for letter in row.replace(" ", ""):
                if letter not in self.devices:
                    raise ValueError(f"row '{row}' places device {letter}, which is not declared")
        check_gates(sum(sum(self.unit(letter) for letter in island) + 2 * self.dummies
                        for row in rows for island in row.split()))
        for row in rows:
            for island in row.split():
                odd = [letter for letter in island if self.unit(letter) % 2]
                if odd and len(island) > 1:
                    # An odd unit ends on its drain, so no unit can share its last strip.
                    raise ValueError(f"row '{row}' puts a unit of {odd[0]} with an odd finger count beside "
                                     f"another unit, so a space must part them")
                if self.gate_contacts == "both" and len({self.devices[letter][1] for letter in island}) > 1:
                    raise ValueError(f"row '{row}' has gates of two nets in island '{island}', whose lower bars "
                                     f"cannot be strapped round the island, so gate_contacts must be 'one'")
                for left, right in zip(island, island[1:]):
                    if self.devices[left][2] != self.devices[right][2]:
                        raise ValueError(f"row '{row}' puts units {left} and {right} on one strip without a "
                                         f"shared source net, so a space must part them")
        unplaced = sorted(letter for letter in self.devices if not self.units(letter))
        if unplaced:
            raise ValueError(f"device {', '.join(unplaced)} is declared but placed in no row")

        # Rows are centred on one axis, so that a symmetric pattern keeps its centroid.
        widths = row_widths(self)
        for row, width in zip(rows, widths):
            shift = (max(widths) - width) / 2
            if abs(floor_grid(shift) - shift) > 1e-9:
                raise ValueError(f"row '{row}' cannot be centred on the {tech.GRID} um grid")

    def _rf(self, letters, name):
        if not isinstance(letters, (list, tuple)) or not all(isinstance(letter, str) for letter in letters):
            raise ValueError(f"{name} must be a list of device letters, not {letters!r}")
        unknown = sorted(set(letters) - set(self.devices))
        if unknown:
            raise ValueError(f"{name} names unknown device {', '.join(unknown)}")
        if len(set(letters)) != len(letters):
            raise ValueError(f"{name} names a device twice in {list(letters)}")
        return tuple(letters)

    def finger(self, letter):
        """Width of one finger of a device."""
        if isinstance(self.width, dict):
            return self.width[letter]
        return self.width

    def row_width(self, row):
        return self.finger(row.replace(" ", "")[0])

    def unit(self, letter):
        """Fingers of one unit of a device."""
        if isinstance(self.unit_fingers, dict):
            return self.unit_fingers[letter]
        return self.unit_fingers

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def fingers(self, letter):
        return self.units(letter) * self.unit(letter)

    def gate_area(self, letter):
        return self.fingers(letter) * self.finger(letter) * self.length

    @property
    def gap(self):
        return gap(self.length)

    @property
    def pitch(self):
        return snap(self.length + self.gap)

    @property
    def end(self):
        return snap(tech.DIFF_LICON_ENCL + tech.LICON_SIZE + (self.gap - tech.LICON_SIZE) / 2)


# ------------------------------------------------------------------
# Vertical plan of a row, diffusion from y = 0 to the finger width
# ------------------------------------------------------------------

GATE_CONTACT = 0.28       # gate licon above the diffusion, so risers clear the stripe ends
GATE_TRACKS = 0.60        # first gate track above the diffusion
SD_TRACKS = 0.60          # first source or drain track below it
TRACK_OVERHANG = 0.01     # tracks beyond the diffusion, for m2.4 at the last via

# Lower gate bars, below the dummy ties, and the met1 links that join them to the upper bars round
# each island. A link clears the island's end stripe by m1.2.
LOWER_CONTACT = 0.55
LOWER_STRAP = 1.50        # li1 below the lower licons, which carries the bar's current to the links
LINK_INNER = snap(tech.MET1_SPACE - (tech.DIFF_LICON_ENCL + tech.LICON_SIZE / 2 - VIA_STRIPE_HALF))
LINK_OUTER = snap(LINK_INNER + tech.MCON_SIZE + 2 * tech.MET1_MCON_ENCL)
LINK_CLEARANCE = max(tech.MET1_SPACE, tech.LI_SPACE)
BALLAST_WIDTH = 0.30

assert LOWER_CONTACT - (CONTACT_Y + tech.LICON_SIZE) >= tech.LI_SPACE
assert BALLAST_WIDTH >= tech.MET2_WIDTH


def _islands(array, row, x0):
    """Gates and strips of each diffusion row in a pattern, from the left edge x0."""
    islands = []
    for island in row.split():
        gates = ["dummy"] * array.dummies
        nets = [array.devices[island[0]][2]]
        for letter in island:
            drain, _, source = array.devices[letter]
            count = array.unit(letter)
            gates += [letter] * count
            nets += [drain if index % 2 == 0 else source for index in range(count)]
        gates += ["dummy"] * array.dummies
        nets = [nets[0]] * array.dummies + nets + [nets[-1]] * array.dummies
        count = len(gates)
        right = snap(x0 + 2 * array.end + count * array.length + (count - 1) * array.gap)

        strips = [(snap(x0 + tech.DIFF_LICON_ENCL + tech.LICON_SIZE / 2 + index * array.pitch), net)
                  for index, net in enumerate(nets)]
        lefts = [snap(x0 + array.end + index * array.pitch) for index in range(count)]
        islands.append({"left": x0, "right": right, "gates": list(zip(lefts, gates)), "strips": strips})
        x0 = snap(right + island_space(array))
    return islands


def island_space(array):
    """Diffusion to diffusion between islands of a row, room for both end links where asked, and
    for the crossing of a crossed array."""
    if array.gate_contacts == "both":
        return snap(2 * LINK_OUTER + tech.LI_SPACE)
    if array.crossed:
        return snap(2 * _cross_half(array))
    return tech.DIFFTAP_SPACE


# The crossing of a crossed array: the upper left gate net steps down on met2 at the row's middle,
# and the lower left one bridges over it on met3, landing on a via pad at each end.
CROSS_SPACE = 0.30        # met2 between the step and the bridged net's ends
CROSS_PAD = 3.00          # via pad of the bridged net at each end of its bridge


def _cross_half(array):
    """Half the width of the crossing, to the diffusion on either side."""
    return snap(array.track_width / 2 + CROSS_SPACE + CROSS_PAD + tech.MET2_SPACE)


def _crossing(array):
    """(lower, upper) gate nets on the left half of a crossed array, or None."""
    if not array.crossed:
        return None
    pair = sorted(net for net in array.exchange() if net in {device[1] for device in array.devices.values()})
    return tuple(pair) if pair else None


def _axis(array, row):
    return snap(row_widths(array)[array.rows.index(row)] / 2)


def track_at(array, tracks, net, x, axis):
    """The (low, high) of a net's track where x lies: a crossed gate net takes its partner's height
    right of the middle."""
    pair = _crossing(array)
    if pair and net in pair and x > axis:
        return tracks[array.exchange()[net]][-1]
    return tracks[net][-1]


def _left_nets(array):
    """Nets of the devices in the left half of a crossed array's row."""
    islands = array.rows[0].split()
    return {net for island in islands[:len(islands) // 2] for letter in island for net in array.devices[letter]}


def _crossed_tracks(layout, cell, array, tracks, extents, axis):
    """Met2 of each net of a crossed array over its half or across its crossing."""
    exchange, pair, left = array.exchange(), _crossing(array), _left_nets(array)
    half = array.track_width / 2
    for net in tracks:
        start, stop = extents[net]
        low, high = tracks[net][-1]
        if pair and net in pair:
            continue
        if net in exchange:
            # an exchanged source or drain keeps to the half of its devices, at its partner's height
            if net in left:
                stop = snap(axis - tech.MET2_SPACE / 2)
            else:
                start = snap(axis + tech.MET2_SPACE / 2)
        rect(layout, cell, "met2", start, low, stop, high)
    if not pair:
        return
    lower, upper = pair
    (low0, high0), (low1, high1) = tracks[lower][-1], tracks[upper][-1]
    start, stop = extents[upper]
    # the upper net steps down at the middle
    rect(layout, cell, "met2", start, low1, snap(axis + half), high1)
    rect(layout, cell, "met2", snap(axis - half), low0, snap(axis + half), high1)
    rect(layout, cell, "met2", snap(axis - half), low0, stop, high0)
    # the lower net bridges over it on met3
    start, stop = extents[lower]
    inner = snap(half + CROSS_SPACE)
    outer = snap(inner + CROSS_PAD)
    rect(layout, cell, "met2", start, low0, snap(axis - inner), high0)
    rect(layout, cell, "met2", snap(axis + inner), low1, stop, high1)
    rect(layout, cell, "met3", snap(axis - outer), low0, snap(axis + outer), high1)
    _vias2(layout, cell, snap(axis - outer), low0, snap(axis - inner), high0)
    _vias2(layout, cell, snap(axis + inner), low1, snap(axis + outer), high1)


def row_widths(array):
    """Length of each row from its first diffusion edge to its last."""
    return [_islands(array, row, 0.0)[-1]["right"] for row in array.rows]


def _segments(array, island):
    """Runs of neighbouring fingers on one gate net, each with its own bar."""
    segments = []
    for left, letter in island["gates"]:
        if letter == "dummy":
            continue
        net = array.devices[letter][1]
        if segments and segments[-1]["net"] == net and segments[-1]["lefts"][-1] == snap(left - array.pitch):
            segments[-1]["lefts"].append(left)
        else:
            segments.append({"net": net, "lefts": [left]})
    return segments


def _nets(array, row=None):
    """Source and drain nets, then gate nets, of the array or of one row."""
    gates = sorted({nets[1] for nets in array.devices.values()})
    if row is None:
        drains = sorted({nets[0] for nets in array.devices.values()})
        sources = sorted({nets[2] for nets in array.devices.values()})
        return [*sources, *[net for net in drains if net not in sources]], gates

    # A row's bands run from the first device's source up to the last device's source, so that
    # mirrored devices find their bands at mirrored heights.
    letters = sorted(set(row.replace(" ", "")))
    order = []
    for index, letter in enumerate(letters):
        drain, _, source = array.devices[letter]
        order += [source, drain] if index < (len(letters) + 1) // 2 else [drain, source]
    return list(dict.fromkeys(order)), gates


def _row(layout, cell, array, row, extents):
    """Draw one row with its tracks, each over its extent in x, in a cell of its own."""
    width, length = array.row_width(row), array.length
    islands = _islands(array, row, 0.0)
    bands = array.routing == "bands"

    # tracks, gates above; sources and drains below, or over the diffusion as bands
    tracks = _tracks(array, row, 0.0)
    axis = _axis(array, row)
    if array.crossed:
        _crossed_tracks(layout, cell, array, tracks, extents, axis)
    else:
        for net, spans in tracks.items():
            low, high = spans[-1]
            rect(layout, cell, "met2", extents[net][0], low, extents[net][1], high)

    licons_top, licons_bottom = [], []
    half = tech.LICON_SIZE / 2
    both = array.gate_contacts == "both"
    for island in islands:
        left, right = island["left"], island["right"]
        rect(layout, cell, "diff", left, 0, right, width)

        # strips, each stripe joined to its own track or band
        centres = [centre for centre, _ in island["strips"]]
        li_low, mcon_low, mcon_high = strip_contacts(layout, cell, width, centres)
        stripe_top = mcon_high + tech.MET1_MCON_ENCL_DIR
        for centre, net in island["strips"]:
            low, high = tracks[net][-1]
            bottom = mcon_low - tech.MET1_MCON_ENCL_DIR if bands else low
            rect(layout, cell, "met1", centre - VIA_STRIPE_HALF, bottom, centre + VIA_STRIPE_HALF, stripe_top)
            _vias(layout, cell, centre - VIA_STRIPE_HALF, low, centre + VIA_STRIPE_HALF, high)

        # fingers
        top = width + GATE_CONTACT + tech.LICON_SIZE + tech.POLY_LICON_ENCL_DIR
        for gate_left, letter in island["gates"]:
            if letter == "dummy":
                rect(layout, cell, "poly", gate_left, -BAR_HIGH, gate_left + length,
                     width + tech.POLY_ENDCAP)
            else:
                bottom = -(LOWER_CONTACT + tech.LICON_SIZE + tech.POLY_LICON_ENCL_DIR) if both else -tech.POLY_ENDCAP
                rect(layout, cell, "poly", gate_left, bottom, gate_left + length, top)

        # a bar for each run of fingers on one gate net, strapped in li1 and met1, a riser at every finger
        bar_low = width + GATE_CONTACT - tech.POLY_LICON_ENCL_DIR
        strap = (width + GATE_CONTACT - tech.MET1_MCON_ENCL_DIR,
                 width + GATE_CONTACT + tech.LICON_SIZE + tech.MET1_MCON_ENCL_DIR)
        for segment in _segments(array, island):
            fingers = [gate_left + length / 2 for gate_left in segment["lefts"]]
            bar = (min(segment["lefts"][0], fingers[0] - half - tech.POLY_LICON_ENCL),
                   max(segment["lefts"][-1] + length, fingers[-1] + half + tech.POLY_LICON_ENCL))
            rect(layout, cell, "poly", bar[0], bar_low, bar[1], top)
            rect(layout, cell, "li", fingers[0] - half, bar_low, fingers[-1] + half, top)
            for finger in fingers:
                low, high = track_at(array, tracks, segment["net"], finger, axis)
                rect(layout, cell, "licon", finger - half, width + GATE_CONTACT,
                     finger + half, width + GATE_CONTACT + tech.LICON_SIZE)
                rect(layout, cell, "mcon", finger - half, width + GATE_CONTACT,
                     finger + half, width + GATE_CONTACT + tech.LICON_SIZE)
                rect(layout, cell, "met1", finger - VIA_STRIPE_HALF, strap[0], finger + VIA_STRIPE_HALF, high)
                _vias(layout, cell, finger - VIA_STRIPE_HALF, low, finger + VIA_STRIPE_HALF, high)
                licons_top.append(finger)
            ends = (fingers[0] - half - tech.MET1_MCON_ENCL, fingers[-1] + half + tech.MET1_MCON_ENCL)
            if both:
                ends = (left - LINK_OUTER, right + LINK_OUTER)
                _lower_bar(layout, cell, array, segment, fingers, (left, right), strap)
                licons_bottom.extend((finger - half, finger + half) for finger in fingers)
            rect(layout, cell, "met1", ends[0], strap[0], ends[1], strap[1])

        # dummies tied to the end strips
        gates = island["gates"]
        ties = (
            (gates[array.dummies - 1][0] + length, gates[0][0], -1, island["strips"][0][0]),
            (gates[-array.dummies][0], gates[-1][0] + length, 1, island["strips"][-1][0]),
        )
        for inner, outer, direction, strip in ties:
            licons_bottom.append(dummy_tie(layout, cell, width, inner, outer, direction, strip, li_low))

    # implant and nitride poly cut
    rect(layout, cell, "nsdm", islands[0]["left"] - tech.SDM_DIFF_ENCL, -tech.SDM_DIFF_ENCL,
         islands[-1]["right"] + tech.SDM_DIFF_ENCL, width + tech.SDM_DIFF_ENCL)
    enclosure = tech.NPC_LICON_ENCL
    rect(layout, cell, "npc", min(licons_top) - half - enclosure, width + GATE_CONTACT - enclosure,
         max(licons_top) + half + enclosure, width + GATE_CONTACT + tech.LICON_SIZE + enclosure)
    deepest = LOWER_CONTACT if both else CONTACT_Y
    rect(layout, cell, "npc", min(cut[0] for cut in licons_bottom) - enclosure,
         -deepest - tech.LICON_SIZE - enclosure,
         max(cut[1] for cut in licons_bottom) + enclosure, -CONTACT_Y + enclosure)


def _lower_bar(layout, cell, array, segment, fingers, island, strap):
    """The lower gate bar of an island, strapped in li1 to a met1 link beside each end of it."""
    half = tech.LICON_SIZE / 2
    cut = (-LOWER_CONTACT - tech.LICON_SIZE, -LOWER_CONTACT)
    bar = (min(segment["lefts"][0], fingers[0] - half - tech.POLY_LICON_ENCL),
           max(segment["lefts"][-1] + array.length, fingers[-1] + half + tech.POLY_LICON_ENCL))
    rect(layout, cell, "poly", bar[0], cut[0] - tech.POLY_LICON_ENCL_DIR, bar[1], cut[1] + tech.POLY_LICON_ENCL_DIR)
    for finger in fingers:
        rect(layout, cell, "licon", finger - half, cut[0], finger + half, cut[1])
    left, right = island
    floor = snap(cut[0] - LOWER_STRAP)
    rect(layout, cell, "li", left - LINK_OUTER, floor, right + LINK_OUTER, cut[1])
    for outer, inner in ((left - LINK_OUTER, left - LINK_INNER), (right + LINK_INNER, right + LINK_OUTER)):
        low, high = min(outer, inner), max(outer, inner)
        cut_row(layout, cell, "mcon", tech.MCON_SIZE, tech.MCON_SPACE, low + tech.MET1_MCON_ENCL, floor,
                high - tech.MET1_MCON_ENCL, cut[1], margin=tech.MET1_MCON_ENCL_DIR)
        rect(layout, cell, "met1", low, floor, high, strap[1])


def _tracks(array, row, offset):
    """Met2 tracks of one row by net, from its diffusion's lower edge at offset."""
    sd_nets, gate_nets = _nets(array, row) if array.routing == "bands" else _nets(array)
    width = array.row_width(row)
    track, pitch = array.track_width, array.track_width + tech.MET2_SPACE
    tracks = {}
    if array.routing == "bands":
        # bands share the height of the stripes, each landing vias on its own stripes
        _, _, (mcon_low, mcon_high) = strip_plan(width)
        low, high = mcon_low - tech.MET1_MCON_ENCL_DIR, mcon_high + tech.MET1_MCON_ENCL_DIR
        space = tech.MET2_SPACE
        band = floor_grid((high - low - (len(sd_nets) - 1) * space) / len(sd_nets))
        if band > tech.WIDE_METAL:
            space = tech.MET2_WIDE_SPACE
            band = floor_grid((high - low - (len(sd_nets) - 1) * space) / len(sd_nets))
        if band < tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR:
            raise ValueError(f"{len(sd_nets)} bands over a {width} um finger leave no room for a via")
        for index, net in enumerate(sd_nets):
            bottom = snap(offset + low + index * (band + space))
            tracks[net] = [(bottom, snap(bottom + band))]
    else:
        exchange = array.exchange() if array.crossed else {}
        levels = {}
        for net in sd_nets:
            levels[net] = levels.get(exchange.get(net), len(set(levels.values())))
        for net in sd_nets:
            top = snap(offset - SD_TRACKS - levels[net] * pitch)
            tracks[net] = [(snap(top - track), top)]
    used = {array.devices[letter][1] for letter in row.replace(" ", "")}
    for index, net in enumerate(gate_nets):
        if array.routing == "bands" and net not in used:
            continue
        bottom = snap(offset + width + GATE_TRACKS + index * pitch)
        tracks[net] = [(bottom, snap(bottom + track))]
    return tracks


def _extents(array, row, found, spines, halves, ends):
    """Each net's band or track from its spine, or the left end, to its farthest island in the row."""
    shift = (max(row_widths(array)) - row_widths(array)[array.rows.index(row)]) / 2
    reach = {}
    for island in _islands(array, row, shift):
        nets = {net for _, net in island["strips"]}
        nets |= {array.devices[letter][1] for _, letter in island["gates"] if letter != "dummy"}
        for net in nets:
            start, stop = reach.get(net, (island["left"], island["right"]))
            reach[net] = (min(start, island["left"]), max(stop, island["right"]))
    extents = {}
    for net in found:
        start, stop = reach[net]
        if net in spines and spines[net] > stop:
            extents[net] = (snap(start - LINK_OUTER), snap(spines[net] + halves[net]))
        elif net in spines:
            extents[net] = (snap(spines[net] - halves[net]), snap(stop + LINK_OUTER))
        else:
            extents[net] = (ends[0], snap(stop + LINK_OUTER))
    return extents


def _vias(layout, cell, x1, y1, x2, y2):
    """As many vias as fit where a met1 box crosses a met2 box, enclosed as via.4a, via.5a and m2.5 ask."""
    _cuts(layout, cell, "via", tech.VIA_SIZE, tech.VIA_SPACE, tech.MET1_VIA_ENCL, tech.MET2_VIA_ENCL_DIR,
          x1, y1, x2, y2)


def _vias2(layout, cell, x1, y1, x2, y2):
    """As many via2 as fit in a met2 and met3 box."""
    margin = max(tech.MET2_VIA2_ENCL_DIR, tech.MET3_VIA2_ENCL)
    _cuts(layout, cell, "via2", tech.VIA2_SIZE, tech.VIA2_SPACE, margin, margin, x1, y1, x2, y2)


def _cuts(layout, cell, name, size, space, margin_x, margin_y, x1, y1, x2, y2):
    """Cuts in rows and columns inside a box, each side's margin given."""
    columns, first_x = centred_count(x2 - x1, size, space, margin_x)
    rows, first_y = centred_count(y2 - y1, size, space, margin_y)
    if not columns or not rows:
        raise ValueError(f"no {name} fits in ({x1}, {y1}) to ({x2}, {y2})")
    for column in range(columns):
        for row in range(rows):
            x = floor_grid(x1 + first_x + column * (size + space))
            y = floor_grid(y1 + first_y + row * (size + space))
            rect(layout, cell, name, x, y, x + size, y + size)


def row_height(array):
    """Height below every row's diffusion and above it, the finger width left out."""
    sd_nets, gate_nets = _nets(array)
    pitch = array.track_width + tech.MET2_SPACE
    above = GATE_TRACKS + len(gate_nets) * pitch - tech.MET2_SPACE
    lower = snap(LOWER_CONTACT + tech.LICON_SIZE + LOWER_STRAP) if array.gate_contacts == "both" else 0.0
    if array.routing == "bands":
        return lower, above
    return max(snap(SD_TRACKS + len(sd_nets) * pitch - tech.MET2_SPACE), lower), above


# ------------------------------------------------------------------
# The array: rows stacked upwards, nets joined by spines on the left
# ------------------------------------------------------------------

def draw(layout, array, name):
    """Draw the array into a new flat cell, and return it with the ring outline and the pins."""
    top = layout.create_cell(name)
    below, above = row_height(array)
    both = array.gate_contacts == "both"
    offsets = [0.0]
    for row in array.rows[:-1]:
        offsets.append(snap(offsets[-1] + array.row_width(row) + above + tech.MET2_SPACE + below))

    # nets on more than one row are joined by a spine
    rows_of = {}
    for row in array.rows:
        for net in _tracks(array, row, 0.0):
            rows_of[net] = rows_of.get(net, 0) + 1
    sd_nets, gate_nets = _nets(array)
    joined = [net for net in sd_nets + gate_nets if rows_of.get(net, 0) > 1]

    # Spines stand outside the guard ring, which keeps the ring's hole within the latch-up
    # distance, and are at least as wide as the tracks. Where bands carry the sources and drains,
    # only their spines take the spine width, and the gates' keep the track width.
    first_stripe = snap(tech.DIFF_LICON_ENCL + tech.LICON_SIZE / 2 - VIA_STRIPE_HALF)
    inner = snap(min(-(LINK_OUTER + LINK_CLEARANCE) if both else first_stripe - tech.MET1_SPACE,
                     -tech.DIFFTAP_SPACE))
    narrow = max(VIA_STRIPE_HALF, array.track_width / 2)
    wide = max(narrow, array.spine_width / 2)
    bands = array.routing == "bands"
    halves = {net: narrow if bands and net in gate_nets else wide for net in joined}
    clearance = tech.MET1_WIDE_SPACE if 2 * wide > tech.WIDE_METAL else tech.MET1_SPACE
    westward = [net for net in joined if net not in array.right_spines]
    eastward = [net for net in joined if net in array.right_spines]

    spines = {}
    edge = inner - RING_WIDTH - clearance
    for net in westward:
        spines[net] = snap(edge - halves[net])
        edge = spines[net] - halves[net] - clearance
    if spines:
        left = snap(min(spines[net] - halves[net] for net in westward))
    elif len(array.rows) > 1:
        left = snap(inner - RING_WIDTH - clearance)
    else:
        left = -LINK_OUTER if both else first_stripe

    widths = row_widths(array)
    right = max(widths)
    right_margin = max(tech.DIFFTAP_SPACE, VIA_STRIPE_HALF + tech.MET1_SPACE)
    if both:
        right_margin = max(right_margin, LINK_OUTER + LINK_CLEARANCE)
    edge = right + right_margin + RING_WIDTH + clearance
    for net in eastward:
        spines[net] = snap(edge + halves[net])
        edge = spines[net] + halves[net] + clearance
    ends = (left, snap(max([right + TRACK_OVERHANG] + [spines[net] + halves[net] for net in eastward])))
    if array.crossed:
        # the tracks' ends mirror about the row's middle, as the crossed tracks themselves do
        axis = _axis(array, array.rows[0])
        reach = max(ends[1] - axis, axis - ends[0])
        ends = (snap(axis - reach), snap(axis + reach))
        left = ends[0]

    tracks = {}
    for index, row in enumerate(array.rows):
        shift = (right - widths[index]) / 2
        cell = layout.create_cell(f"{name}_row{index}")
        found = _tracks(array, row, offsets[index])
        extents = {net: ends for net in found}
        if bands:
            extents = _extents(array, row, found, spines, halves, ends)
        _row(layout, cell, array, row, {net: (start - shift, stop - shift) for net, (start, stop) in extents.items()})
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, to_dbu(shift), to_dbu(offsets[index]))))
        for net, spans in found.items():
            tracks.setdefault(net, []).extend(spans)
    top.flatten(True)

    for net, centre in spines.items():
        spans, half = tracks[net], halves[net]
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        rect(layout, top, "met1", centre - half, low, centre + half, high)
        for bottom, ceiling in spans:
            _vias(layout, top, centre - half, bottom, centre + half, ceiling)

    low = min(span[0] for spans in tracks.values() for span in spans)
    high = max(span[1] for spans in tracks.values() for span in spans)
    floor = min(low, -below)

    # Pins of joined nets sit halfway up their spine on met1 where the rows lie over the
    # diffusion, so that the spine feeds the rows above and below alike; elsewhere on the middle
    # row's track.
    pins = {}
    right_pins = _right_pins(array)
    for net, spans in tracks.items():
        bottom, ceiling = spans[len(spans) // 2]
        pins[net] = (left, bottom, snap(left + 2 * VIA_STRIPE_HALF), ceiling)
        if net in right_pins:
            bottom, ceiling = tracks[right_pins[net]][-1]
            pins[net] = (snap(ends[1] - 2 * VIA_STRIPE_HALF), bottom, ends[1], ceiling)
        if bands and net in spines:
            half = halves[net]
            middle = floor_grid((min(span[0] for span in spans) + max(span[1] for span in spans)) / 2)
            pins[net] = ("met1", (snap(spines[net] - half), snap(middle - half), snap(spines[net] + half),
                                  snap(middle + half)))
    for net, squares in sorted(array.ballast.items()):
        pins[net] = _ballast(layout, top, tracks[net][len(tracks[net]) // 2], left, squares, floor, high)

    margin = LINK_CLEARANCE if both else tech.MET1_SPACE
    outline = (inner, snap(floor - margin), snap(right + right_margin), snap(high + tech.MET1_SPACE))
    return top, outline, pins


def _right_pins(array):
    """Nets of a crossed array whose pin stands at the right end, mirroring its partner's at the left,
    each with the net whose track height it takes there."""
    if not array.crossed:
        return {}
    exchange, pair, left = array.exchange(), _crossing(array), _left_nets(array)
    found = {net: net for net in exchange if net not in left}
    if pair:
        found[pair[0]] = pair[1]
    return found


def _ballast(layout, cell, track, left, squares, floor, ceiling):
    """A met2 meander of the given squares from the left end of a track; returns its pin.

    Squares are counted along the centre line, a leg's length over the run's width.
    """
    width, space = BALLAST_WIDTH, tech.MET2_WIDE_SPACE
    x2 = snap(left - space)
    y = snap((track[0] + track[1]) / 2 - width / 2)
    rect(layout, cell, "met2", x2 - width, y, left, y + width)
    remaining = squares * width
    up = ceiling - y >= y - floor
    while True:
        limit = snap(ceiling - width) if up else snap(floor)
        reach = min(abs(limit - y), remaining)
        end = snap(y + reach if up else y - reach)
        rect(layout, cell, "met2", x2 - width, min(y, end), x2, max(y, end) + width)
        remaining -= reach
        if remaining < width / 2:
            return (snap(x2 - width), end, x2, snap(end + width))
        if abs(limit - y) < 2 * width:
            raise ValueError(f"a ballast of {squares} squares does not fit beside the array")

        # turn to the next leg
        step = width + space
        rect(layout, cell, "met2", x2 - width - step, end, x2, end + width)
        remaining -= step
        x2, y, up = snap(x2 - step), end, not up
