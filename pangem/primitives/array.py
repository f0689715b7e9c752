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
from .nfet import BAR_HIGH, CONTACT_Y, check_lengths, dummy_tie, strip_contacts

NET = re.compile(r"^[a-z][a-z0-9_]*$")
LETTER = re.compile(r"^[A-Z]$")


@dataclass(frozen=True)
class MatchedArray:
    width: float                  # per finger
    length: float
    unit_fingers: int             # fingers of one unit, source strips at both ends
    rows: tuple                   # one pattern a row; a space breaks the diffusion
    devices: dict                 # letter: (drain, gate, source)
    dummies: int = 1              # dummy gates at each end of every diffusion row
    bulk: str = "vss"
    track_width: float = 0.40

    def __post_init__(self):
        if not isinstance(self.unit_fingers, int) or self.unit_fingers < 2 or self.unit_fingers % 2:
            raise ValueError(f"unit_fingers must be an even number of at least 2, not {self.unit_fingers!r}")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"dummies must be at least 1 at each row end, not {self.dummies!r}")
        check_lengths(self, ("width", "length", "track_width"))
        if self.track_width < tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCL_DIR - 1e-9:
            raise ValueError(f"track_width {self.track_width} um cannot hold a via")
        if not self.rows or not all(isinstance(row, str) and row.strip() for row in self.rows):
            raise ValueError("rows must be a list of pattern strings")
        for letter, nets in self.devices.items():
            if not LETTER.match(letter):
                raise ValueError(f"device name {letter!r} must be one capital letter")
            if len(nets) != 3 or not all(isinstance(net, str) and NET.match(net) for net in nets):
                raise ValueError(f"device {letter} must give (drain, gate, source) as lower-case net names")
            if self.bulk in nets:
                raise ValueError(f"device {letter} uses the bulk net {self.bulk}, which only the ring carries")
        gates = {nets[1] for nets in self.devices.values()}
        strips = {net for nets in self.devices.values() for net in (nets[0], nets[2])}
        if gates & strips:
            # A net has one track, above the row for a gate or below it for a strip.
            raise ValueError(f"net {', '.join(sorted(gates & strips))} is both a gate and a source or drain; "
                             f"join them outside the array")
        for row in self.rows:
            for letter in row.replace(" ", ""):
                if letter not in self.devices:
                    raise ValueError(f"row '{row}' places device {letter}, which is not declared")
            for island in row.split():
                for left, right in zip(island, island[1:]):
                    if self.devices[left][2] != self.devices[right][2]:
                        raise ValueError(f"row '{row}': units {left} and {right} share a strip but not a "
                                         f"source net, so a space must part them")

    def units(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def fingers(self, letter):
        return self.units(letter) * self.unit_fingers

    def gate_area(self, letter):
        return self.fingers(letter) * self.width * self.length

    @property
    def gap(self):
        """Diffusion between gates, wide enough for a contact bar on every unit."""
        pad = tech.LICON_SIZE + 2 * tech.POLY_LICON_ENCL
        least = pad + tech.POLY_SPACE - self.length
        return snap(max(2 * tech.LICON_GATE_SPACE + tech.LICON_SIZE, math.ceil(least / tech.GRID) * tech.GRID))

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
STRIPE_HALF = 0.13        # met1 stripe, wide enough to land a via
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
            rect(layout, cell, "met1", centre - STRIPE_HALF, low, centre + STRIPE_HALF,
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
            rect(layout, cell, "met1", riser - STRIPE_HALF,
                 width + GATE_CONTACT - tech.MET1_MCON_ENCL_DIR, riser + STRIPE_HALF, high)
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
    encl = tech.NPC_LICON_ENCL
    rect(layout, cell, "npc", min(licons_top) - half - encl, width + GATE_CONTACT - encl,
         max(licons_top) + half + encl, width + GATE_CONTACT + tech.LICON_SIZE + encl)
    rect(layout, cell, "npc", min(c[0] for c in licons_bottom) - encl, -CONTACT_Y - tech.LICON_SIZE - encl,
         max(c[1] for c in licons_bottom) + encl, -CONTACT_Y + encl)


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
    """Draw the array into a new flat cell; returns the cell, the ring outline and the pins."""
    top = layout.create_cell(name)
    below, above = row_height(array)
    pitch = snap(below + above + tech.MET2_SPACE)
    sd_nets, gate_nets = _nets(array)
    nets = sd_nets + gate_nets
    many = len(array.rows) > 1
    spine_pitch = 2 * STRIPE_HALF + tech.MET1_SPACE
    spine_right = -SPINE_CLEARANCE
    spines = {net: snap(spine_right - STRIPE_HALF - index * spine_pitch) for index, net in enumerate(nets)}
    first_stripe = snap(tech.DIFF_LICON_ENCL + tech.LICON_SIZE / 2 - STRIPE_HALF)
    left = min(spines.values()) - STRIPE_HALF if many else first_stripe

    widths = [_islands(array, row, 0.0)[-1]["right"] for row in array.rows]
    right = max(widths)
    ends = (left, snap(right + TRACK_OVERHANG))
    tracks = {}
    for index, row in enumerate(array.rows):
        # Rows are centred on one axis, so that a symmetric pattern keeps its centroid.
        shift = (right - widths[index]) / 2
        if abs(floor_grid(shift) - shift) > 1e-9:
            raise ValueError(f"row '{row}' cannot be centred on the {tech.GRID} um grid")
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
            rect(layout, top, "met1", centre - STRIPE_HALF, low, centre + STRIPE_HALF, high)
            for bottom, ceiling in spans:
                _via(layout, top, centre, (bottom + ceiling) / 2)

    low = min(span[0] for spans in tracks.values() for span in spans)
    high = max(span[1] for spans in tracks.values() for span in spans)
    outline = (snap(min(left - tech.MET1_SPACE, -tech.DIFFTAP_SPACE)), snap(low - tech.MET1_SPACE),
               snap(right + max(tech.DIFFTAP_SPACE, STRIPE_HALF + tech.MET1_SPACE)),
               snap(high + tech.MET1_SPACE))
    pins = {net: (left, spans[0][0], snap(left + 2 * STRIPE_HALF), spans[0][1]) for net, spans in tracks.items()}
    return top, outline, pins

