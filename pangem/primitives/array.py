# ==================================================================
# array.py  Matched nfet_01v8 arrays placed from pattern strings
# ==================================================================
import math
import re
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout import floor_grid, rect, to_dbu
from ..tech import snap
from .rows import (BAR_HIGH, CONTACT_Y, MAX_DUMMIES, MAX_ROWS, VIA_STRIPE_HALF, check_count, check_gates,
                   check_lengths, dummy_tie, strip_contacts)

NET = re.compile(r"^[a-z][a-z0-9_]*$")
LETTER = re.compile(r"^[A-Z]$")
MAX_UNIT_FINGERS = 64
MAX_TRACK_WIDTH = 5.0     # um


def gap(length):
    """Diffusion between gates of an array row, wide enough for a contact bar on every unit."""
    pad = tech.LICON_SIZE + 2 * tech.POLY_LICON_ENCL
    least = pad + tech.POLY_SPACE - length
    return snap(max(2 * tech.LICON_GATE_SPACE + tech.LICON_SIZE, math.ceil(round(least / tech.GRID, 6)) * tech.GRID))


@dataclass(frozen=True)
class MatchedArray:
    width: float                  # per finger
    length: float
    unit_fingers: int             # fingers of one unit, source strips at both ends
    rows: tuple                   # one pattern a row, a space breaking the diffusion
    devices: dict                 # letter to (drain, gate, source)
    matched: tuple = ()           # groups of members, each member a frozenset of letters
    rf: tuple = ()                # letters whose gates the guard ring must hold
    dummies: int = 1              # dummy gates at each end of every diffusion row
    bulk: str = "vss"
    track_width: float = 0.40

    def __post_init__(self):
        check_count(self, "unit_fingers", 2, MAX_UNIT_FINGERS)
        if self.unit_fingers % 2:
            raise ValueError(f"unit_fingers must be an even number of at least 2, not {self.unit_fingers!r}")
        check_count(self, "dummies", 1, MAX_DUMMIES)
        check_lengths(self, ("width", "length", "track_width"))
        if self.track_width < tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR - 1e-9:
            raise ValueError(f"track_width {self.track_width} um cannot hold a via")
        if self.track_width > MAX_TRACK_WIDTH + 1e-9:
            raise ValueError(f"track_width {self.track_width} um is above the widest track {MAX_TRACK_WIDTH} um")
        self._check_devices()
        self._check_rows()
        object.__setattr__(self, "matched", self._groups(self.matched))
        object.__setattr__(self, "rf", self._rf(self.rf))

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
        check_gates(sum(len(island) * self.unit_fingers + 2 * self.dummies
                        for row in rows for island in row.split()))
        for row in rows:
            for letter in row.replace(" ", ""):
                if letter not in self.devices:
                    raise ValueError(f"row '{row}' places device {letter}, which is not declared")
            for island in row.split():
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

    def _groups(self, groups):
        if not isinstance(groups, (list, tuple)):
            raise ValueError(f"matched must be a list of groups, not {groups!r}")
        found = []
        for group in groups:
            if not isinstance(group, (list, tuple)) or not all(isinstance(member, str) for member in group):
                raise ValueError(f"matched group {group!r} must be a list of device letters")
            members = []
            for member in group:
                letters = member.split("+")
                unknown = sorted(set(letters) - set(self.devices))
                if unknown:
                    raise ValueError(f"matched group {list(group)} names unknown device {', '.join(unknown)}")
                if len(set(letters)) != len(letters) or any(set(letters) & other for other in members):
                    raise ValueError(f"matched group {list(group)} names a device twice")
                members.append(frozenset(letters))
            if len(members) < 2:
                raise ValueError(f"matched group {list(group)} needs two members at least")
            found.append(tuple(members))
        return tuple(found)

    def _rf(self, letters):
        if not isinstance(letters, (list, tuple)) or not all(isinstance(letter, str) for letter in letters):
            raise ValueError(f"rf must be a list of device letters, not {letters!r}")
        unknown = sorted(set(letters) - set(self.devices))
        if unknown:
            raise ValueError(f"rf names unknown device {', '.join(unknown)}")
        if len(set(letters)) != len(letters):
            raise ValueError(f"rf names a device twice in {list(letters)}")
        return tuple(letters)

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def fingers(self, letter):
        return self.units(letter) * self.unit_fingers

    def gate_area(self, letter):
        return self.fingers(letter) * self.width * self.length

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
SPINE_CLEARANCE = 0.15    # row's first stripe edge to the nearest spine
TRACK_OVERHANG = 0.01     # tracks beyond the diffusion, for m2.4 at the last via


def _islands(array, row, x0):
    """Gates and strips of each diffusion row in a pattern, from the left edge x0."""
    islands = []
    for island in row.split():
        gates = ["dummy"] * array.dummies
        for letter in island:
            gates += [letter] * array.unit_fingers
        gates += ["dummy"] * array.dummies
        count = len(gates)
        right = snap(x0 + 2 * array.end + count * array.length + (count - 1) * array.gap)

        strips = []
        for index in range(count + 1):
            local = index - array.dummies
            unit = local // array.unit_fingers
            if local < 0:
                net = array.devices[island[0]][2]
            elif unit >= len(island):
                net = array.devices[island[-1]][2]
            else:
                drain, _, source = array.devices[island[unit]]
                net = drain if local % 2 else source
            strips.append((snap(x0 + tech.DIFF_LICON_ENCL + tech.LICON_SIZE / 2 + index * array.pitch), net))
        lefts = [snap(x0 + array.end + index * array.pitch) for index in range(count)]
        islands.append({"left": x0, "right": right, "gates": list(zip(lefts, gates)), "strips": strips})
        x0 = snap(right + tech.DIFFTAP_SPACE)
    return islands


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


def _nets(array):
    drains = sorted({nets[0] for nets in array.devices.values()})
    sources = sorted({nets[2] for nets in array.devices.values()})
    gates = sorted({nets[1] for nets in array.devices.values()})
    return [*sources, *[net for net in drains if net not in sources]], gates


def _row(layout, cell, array, row, span):
    """Draw one row with its tracks, in a cell of its own."""
    width, length = array.width, array.length
    islands = _islands(array, row, 0.0)

    # tracks, sources and drains below, gates above
    tracks = _tracks(array, 0.0)
    for net, spans in tracks.items():
        low, high = spans[-1]
        rect(layout, cell, "met2", span[0], low, span[1], high)

    licons_top, licons_bottom = [], []
    half = tech.LICON_SIZE / 2
    for island in islands:
        left, right = island["left"], island["right"]
        rect(layout, cell, "diff", left, 0, right, width)

        # strips, each stripe run down to its own track
        centres = [centre for centre, _ in island["strips"]]
        li_low, _, mcon_high = strip_contacts(layout, cell, width, centres)
        for centre, net in island["strips"]:
            low, high = tracks[net][-1]
            rect(layout, cell, "met1", centre - VIA_STRIPE_HALF, low, centre + VIA_STRIPE_HALF,
                 mcon_high + tech.MET1_MCON_ENCL_DIR)
            _via(layout, cell, centre, (low + high) / 2)

        # fingers
        top = width + GATE_CONTACT + tech.LICON_SIZE + tech.POLY_LICON_ENCL_DIR
        for gate_left, letter in island["gates"]:
            if letter == "dummy":
                rect(layout, cell, "poly", gate_left, -BAR_HIGH, gate_left + length,
                     width + tech.POLY_ENDCAP)
            else:
                rect(layout, cell, "poly", gate_left, -tech.POLY_ENDCAP, gate_left + length, top)

        # a bar, li1 strap and riser for each run of fingers on one gate net
        bar_low = width + GATE_CONTACT - tech.POLY_LICON_ENCL_DIR
        for segment in _segments(array, island):
            fingers = [gate_left + length / 2 for gate_left in segment["lefts"]]
            bar = (min(segment["lefts"][0], fingers[0] - half - tech.POLY_LICON_ENCL),
                   max(segment["lefts"][-1] + length, fingers[-1] + half + tech.POLY_LICON_ENCL))
            rect(layout, cell, "poly", bar[0], bar_low, bar[1], top)
            for finger in fingers:
                rect(layout, cell, "licon", finger - half, width + GATE_CONTACT,
                     finger + half, width + GATE_CONTACT + tech.LICON_SIZE)
                licons_top.append(finger)
            rect(layout, cell, "li", fingers[0] - half, bar_low, fingers[-1] + half, top)

            riser = fingers[len(fingers) // 2]
            rect(layout, cell, "mcon", riser - half, width + GATE_CONTACT,
                 riser + half, width + GATE_CONTACT + tech.LICON_SIZE)
            low, high = tracks[segment["net"]][-1]
            rect(layout, cell, "met1", riser - VIA_STRIPE_HALF,
                 width + GATE_CONTACT - tech.MET1_MCON_ENCL_DIR, riser + VIA_STRIPE_HALF, high)
            _via(layout, cell, riser, (low + high) / 2)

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
    rect(layout, cell, "npc", min(cut[0] for cut in licons_bottom) - enclosure,
         -CONTACT_Y - tech.LICON_SIZE - enclosure,
         max(cut[1] for cut in licons_bottom) + enclosure, -CONTACT_Y + enclosure)


def _tracks(array, offset):
    """Met2 tracks of one row by net, sources and drains below, gates above."""
    sd_nets, gate_nets = _nets(array)
    track, pitch = array.track_width, array.track_width + tech.MET2_SPACE
    tracks = {}
    for index, net in enumerate(sd_nets):
        top = snap(offset - SD_TRACKS - index * pitch)
        tracks[net] = [(snap(top - track), top)]
    for index, net in enumerate(gate_nets):
        bottom = snap(offset + array.width + GATE_TRACKS + index * pitch)
        tracks[net] = [(bottom, snap(bottom + track))]
    return tracks


def _via(layout, cell, x, y):
    half = tech.VIA_SIZE / 2
    y = floor_grid(y + half) - half
    rect(layout, cell, "via", snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def row_height(array):
    sd_nets, gate_nets = _nets(array)
    pitch = array.track_width + tech.MET2_SPACE
    below = SD_TRACKS + len(sd_nets) * pitch - tech.MET2_SPACE
    above = array.width + GATE_TRACKS + len(gate_nets) * pitch - tech.MET2_SPACE
    return below, above


# ------------------------------------------------------------------
# The array: rows stacked upwards, nets joined by spines on the left
# ------------------------------------------------------------------

def draw(layout, array, name):
    """Draw the array into a new flat cell, and return it with the ring outline and the pins."""
    top = layout.create_cell(name)
    below, above = row_height(array)
    pitch = snap(below + above + tech.MET2_SPACE)
    sd_nets, gate_nets = _nets(array)
    nets = sd_nets + gate_nets
    many = len(array.rows) > 1
    spine_pitch = 2 * VIA_STRIPE_HALF + tech.MET1_SPACE
    spine_right = -SPINE_CLEARANCE
    spines = {net: snap(spine_right - VIA_STRIPE_HALF - index * spine_pitch) for index, net in enumerate(nets)}
    first_stripe = snap(tech.DIFF_LICON_ENCL + tech.LICON_SIZE / 2 - VIA_STRIPE_HALF)
    left = min(spines.values()) - VIA_STRIPE_HALF if many else first_stripe

    widths = row_widths(array)
    right = max(widths)
    ends = (left, snap(right + TRACK_OVERHANG))
    tracks = {}
    for index, row in enumerate(array.rows):
        shift = (right - widths[index]) / 2
        cell = layout.create_cell(f"{name}_row{index}")
        _row(layout, cell, array, row, (ends[0] - shift, ends[1] - shift))
        offset = snap(index * pitch)
        found = _tracks(array, offset)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, to_dbu(shift), to_dbu(offset))))
        for net, spans in found.items():
            tracks.setdefault(net, []).extend(spans)
    top.flatten(True)

    if many:
        for net, spans in tracks.items():
            centre = spines[net]
            low = min(span[0] for span in spans)
            high = max(span[1] for span in spans)
            rect(layout, top, "met1", centre - VIA_STRIPE_HALF, low, centre + VIA_STRIPE_HALF, high)
            for bottom, ceiling in spans:
                _via(layout, top, centre, (bottom + ceiling) / 2)

    low = min(span[0] for spans in tracks.values() for span in spans)
    high = max(span[1] for spans in tracks.values() for span in spans)
    outline = (snap(min(left - tech.MET1_SPACE, -tech.DIFFTAP_SPACE)), snap(low - tech.MET1_SPACE),
               snap(right + max(tech.DIFFTAP_SPACE, VIA_STRIPE_HALF + tech.MET1_SPACE)),
               snap(high + tech.MET1_SPACE))
    pins = {net: (left, spans[0][0], snap(left + 2 * VIA_STRIPE_HALF), spans[0][1]) for net, spans in tracks.items()}
    return top, outline, pins

