# ==================================================================
# nfet.py  nfet_01v8 unit with fingers, rows and dummies
# ==================================================================
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout import floor_grid, rect, to_dbu
from ..tech import snap
from .rows import (BAR_HIGH, BAR_LOW, CONTACT_Y, MAX_DUMMIES, MAX_GATES, MAX_ROWS, MCON_STRIPE_HALF,
                   band, check_count, check_gates, check_lengths, dummy_tie, strip_contacts)

GATE_CONTACTS = ("one", "both")


@dataclass(frozen=True)
class NfetUnit:
    width: float                 # per finger
    length: float
    fingers: int
    multiplier: int = 1
    dummies: int = 0             # dummy gates at each end of a row
    gate_contacts: str = "both"  # "one" contacts the gates on the drain side only
    bus_width: float = 0.40

    def __post_init__(self):
        check_count(self, "fingers", 1, MAX_GATES)
        check_count(self, "multiplier", 1, MAX_ROWS)
        check_count(self, "dummies", 0, MAX_DUMMIES)
        check_gates((self.fingers + 2 * self.dummies) * self.multiplier)
        check_lengths(self, ("width", "length", "bus_width"))
        if self.gate_contacts not in GATE_CONTACTS:
            raise ValueError(f"gate_contacts must be one of {GATE_CONTACTS}, not {self.gate_contacts!r}")
        if self.bus_width < LEAST_BUS - 1e-9:
            raise ValueError(f"bus_width {self.bus_width} um cannot hold a via")
        if self.bus_width > 2 * (BUS_CENTRE - BUS_CLEARANCE) + 1e-9:
            raise ValueError(f"bus_width {self.bus_width} um runs into the stripe ends")

    @property
    def gate_area(self):
        return self.width * self.length * self.fingers * self.multiplier

    @property
    def total_width(self):
        return round(self.width * self.fingers, 6)


# ------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------

SD_GAP = 2 * tech.LICON_GATE_SPACE + tech.LICON_SIZE                    # between gates
END = tech.DIFF_LICON_ENCL + tech.LICON_SIZE + tech.LICON_GATE_SPACE    # diffusion beyond the end gate
BUS_CENTRE = 0.60         # diffusion edge to bus centre, the mirror line between rows
BUS_CLEARANCE = 0.22      # diffusion edge to the nearest bus edge, for met1.2 past the stripe ends
PAD_WIDTH = tech.MCON_SIZE + 2 * tech.MET1_MCON_ENCL_DIR
PAD_EXTENSION = 0.09      # met1 beyond the pad's mcon lengthwise, for met1.6
PAD_OFFSET = 0.13         # diffusion edge to gate pad, clears the end stripe by met1.2
MARGIN = PAD_OFFSET + PAD_WIDTH + tech.MET1_SPACE                    # diffusion edge to ring, sideways

# The lower gate contacts sit below the dummy ties, and their li1 strap runs out to a met1 link
# down from the gate pad. Rows that share a source bus share the lower bar too, so it is centred
# on the mirror line.
LOWER_CONTACT = CONTACT_Y + tech.LICON_SIZE + tech.LI_SPACE
LOWER_CENTRE = LOWER_CONTACT + tech.LICON_SIZE / 2     # diffusion edge to the source bus centre
LOWER_BAR = (LOWER_CONTACT - tech.POLY_LICON_ENCL_DIR,
             LOWER_CONTACT + tech.LICON_SIZE + tech.POLY_LICON_ENCL_DIR)
LEAST_BUS = 2 * tech.MET1_VIA_ENCL_DIR + tech.VIA_SIZE

assert END >= tech.DIFF_GATE_OVERHANG
assert BUS_CENTRE - BAR_HIGH - tech.NPC_LICON_ENCL + tech.LICON_SIZE / 2 >= tech.NPC_SPACE / 2
assert PAD_WIDTH * (tech.LICON_SIZE + 2 * PAD_EXTENSION) >= tech.MET1_AREA
assert MARGIN >= tech.DIFFTAP_SPACE
assert LOWER_CENTRE >= BUS_CENTRE
assert LOWER_CENTRE + LEAST_BUS / 2 >= LOWER_CONTACT + tech.LICON_SIZE + tech.MET1_MCON_ENCL
assert tech.LICON_TAP_SPACE >= tech.LI_SPACE


def _source_centre(unit):
    return LOWER_CENTRE if unit.gate_contacts == "both" else BUS_CENTRE


def _pitch(unit):
    return snap(unit.length + SD_GAP)


def _row_length(unit):
    gates = unit.fingers + 2 * unit.dummies
    return snap(2 * END + gates * unit.length + (gates - 1) * SD_GAP)


def _gate_left(unit, index):
    return snap(END + index * _pitch(unit))


def _strip_centre(unit, index):
    return snap(END - tech.LICON_GATE_SPACE - tech.LICON_SIZE / 2 + index * _pitch(unit))


def _strip_net(unit, index):
    local = min(max(index - unit.dummies, 0), unit.fingers)
    return "s" if local % 2 == 0 else "d"


def _row(layout, unit, name):
    """One row in its own frame, with the diffusion from y = 0 to the finger width."""
    cell = layout.create_cell(name)
    width, length = unit.width, unit.length
    right = _row_length(unit)
    gates = unit.fingers + 2 * unit.dummies
    both = unit.gate_contacts == "both"

    # diffusion and implant
    rect(layout, cell, "diff", 0, 0, right, width)
    rect(layout, cell, "nsdm", -tech.SDM_DIFF_ENCL, -tech.SDM_DIFF_ENCL,
         right + tech.SDM_DIFF_ENCL, width + tech.SDM_DIFF_ENCL)

    # source and drain strips
    centres = [_strip_centre(unit, index) for index in range(gates + 1)]
    li_low, mcon_low, mcon_high = strip_contacts(layout, cell, width, centres)
    stripes = {"s": [], "d": []}
    for index, centre in enumerate(centres):
        stripes[_strip_net(unit, index)].append(centre)

    # buses, with each stripe run to its own
    bus = unit.bus_width
    drain_bus = (width + BUS_CENTRE - bus / 2, width + BUS_CENTRE + bus / 2)
    source_bus = (-_source_centre(unit) - bus / 2, -_source_centre(unit) + bus / 2)
    edge = tech.MET1_SPACE - PAD_OFFSET          # stripe clearance to the pads at each side
    for centre in stripes["d"]:
        rect(layout, cell, "met1", centre - MCON_STRIPE_HALF, mcon_low - tech.MET1_MCON_ENCL_DIR,
             centre + MCON_STRIPE_HALF, drain_bus[1])
    for centre in stripes["s"]:
        rect(layout, cell, "met1", centre - MCON_STRIPE_HALF, source_bus[0],
             centre + MCON_STRIPE_HALF, mcon_high + tech.MET1_MCON_ENCL_DIR)
    rect(layout, cell, "met1", edge, drain_bus[0], right - edge, drain_bus[1])
    rect(layout, cell, "met1", edge, source_bus[0], right - edge, source_bus[1])

    # fingers
    real = range(unit.dummies, unit.dummies + unit.fingers)
    top = width + BAR_HIGH
    bottom = -LOWER_BAR[1] if both else -tech.POLY_ENDCAP
    for index in range(gates):
        left = _gate_left(unit, index)
        if index in real:
            rect(layout, cell, "poly", left, bottom, left + length, top)
        else:
            rect(layout, cell, "poly", left, -BAR_HIGH, left + length, width + tech.POLY_ENDCAP)

    # gate bars, each strapped in li1 to an mcon under the pad's column
    centres = [_gate_left(unit, index) + length / 2 for index in real]
    half = tech.LICON_SIZE / 2
    bar_left = min(_gate_left(unit, real[0]), centres[0] - half - tech.POLY_LICON_ENCL)
    bar_right = max(_gate_left(unit, real[-1]) + length, centres[-1] + half + tech.POLY_LICON_ENCL)
    pad_left, pad_right = -PAD_OFFSET - PAD_WIDTH, -PAD_OFFSET
    bars = [band(1, width, BAR_LOW, BAR_HIGH)]
    if both:
        bars.append(band(-1, width, *LOWER_BAR))
    for low, high in bars:
        rect(layout, cell, "poly", bar_left, low, bar_right, high)
        low, high = low + tech.POLY_LICON_ENCL_DIR, high - tech.POLY_LICON_ENCL_DIR
        for centre in centres:
            rect(layout, cell, "licon", centre - half, low, centre + half, high)
        strap_left = pad_left + tech.MET1_MCON_ENCL_DIR
        rect(layout, cell, "li", strap_left, low, centres[-1] + half + tech.LI_LICON_ENCL_DIR, high)
        rect(layout, cell, "mcon", strap_left, low, pad_right - tech.MET1_MCON_ENCL_DIR, high)

    # gate pad on met1 beside the row on the drain side, and its link down to the lower bar
    low, high = band(1, width, CONTACT_Y, CONTACT_Y + tech.LICON_SIZE)
    pad = (pad_left, low - PAD_EXTENSION, pad_right, high + PAD_EXTENSION)
    rect(layout, cell, "met1", *pad)
    if both:
        rect(layout, cell, "met1", pad_left, -LOWER_CONTACT - tech.LICON_SIZE - tech.MET1_MCON_ENCL,
             pad_right, pad[3])

    # dummy bars on the source side, tied to the end strips in li1
    licon_rows = {1: [(centre - half, centre + half) for centre in centres], -1: []}
    if both:
        licon_rows[-1] = list(licon_rows[1])
    if unit.dummies:
        inner_left = _gate_left(unit, unit.dummies - 1) + length
        inner_right = _gate_left(unit, unit.dummies + unit.fingers)
        for inner, outer, direction in ((inner_left, _gate_left(unit, 0), -1),
                                        (inner_right, _gate_left(unit, gates - 1) + length, 1)):
            strip = _strip_centre(unit, 0 if direction < 0 else gates)
            licon_rows[-1].append(dummy_tie(layout, cell, width, inner, outer, direction, strip, li_low))

    # nitride poly cut over the poly contacts on each side, the dummy ties with the lower bar
    for side, cuts in licon_rows.items():
        if not cuts:
            continue
        near = CONTACT_Y if side == 1 or unit.dummies else LOWER_CONTACT
        far = LOWER_CONTACT if side == -1 and both else CONTACT_Y
        low, high = band(side, width, near - tech.NPC_LICON_ENCL, far + tech.LICON_SIZE + tech.NPC_LICON_ENCL)
        rect(layout, cell, "npc", min(cut[0] for cut in cuts) - tech.NPC_LICON_ENCL, low,
             max(cut[1] for cut in cuts) + tech.NPC_LICON_ENCL, high)

    return cell, {"drain_bus": drain_bus, "source_bus": source_bus, "pad": pad,
                  "right": right, "stripes": stripes}


# ------------------------------------------------------------------
# The unit: rows stacked, mirrored in pairs around shared buses
# ------------------------------------------------------------------

def draw(layout, unit, name):
    """Draw the unit into a new flat cell; returns the cell and its terminal boxes in um.

    The ring clearance is built in, so a guard ring whose inner edge lies on
    the returned outline is clean.
    """
    cell = layout.create_cell(name)
    row, geometry = _row(layout, unit, f"{name}_row")
    width = unit.width
    pair = snap(2 * width + 2 * BUS_CENTRE + 2 * _source_centre(unit))

    source_buses, drain_buses, pads = [], [], []
    pad_left, pad_low, pad_right, pad_high = geometry["pad"]
    for index in range(unit.multiplier):
        if index % 2 == 0:
            offset = snap(index // 2 * pair)
            placement = db.Trans(0, False, 0, to_dbu(offset))
            place = lambda y, offset=offset: y + offset
        else:
            offset = snap(index // 2 * pair + 2 * width + 2 * BUS_CENTRE)
            placement = db.Trans(0, True, 0, to_dbu(offset))
            place = lambda y, offset=offset: offset - y
        cell.insert(db.CellInstArray(row.cell_index(), placement))
        source_buses.append(sorted(place(y) for y in geometry["source_bus"]))
        drain_buses.append(sorted(place(y) for y in geometry["drain_bus"]))
        pads.append(sorted(place(y) for y in (pad_low, pad_high)))
    cell.flatten(True)

    right = geometry["right"]
    low = min(bus[0] for bus in source_buses + drain_buses)
    high = max(bus[1] for bus in source_buses + drain_buses)

    # gate pads joined beside the rows
    rect(layout, cell, "met1", pad_left, min(pad[0] for pad in pads), pad_right, max(pad[1] for pad in pads))

    # source buses joined on the far side
    unique_sources = _unique(source_buses)
    if len(unique_sources) > 1:
        strap_left = right + PAD_OFFSET
        rect(layout, cell, "met1", strap_left, unique_sources[0][0], strap_left + PAD_WIDTH,
             unique_sources[-1][1])
        for bottom, top in unique_sources:
            rect(layout, cell, "met1", right - (tech.MET1_SPACE - PAD_OFFSET), bottom,
                 strap_left + PAD_WIDTH, top)

    # drain buses joined in met2 over the rows
    unique_drains = _unique(drain_buses)
    if len(unique_drains) > 1:
        centre = floor_grid(right - (tech.MET1_SPACE - PAD_OFFSET) - tech.MET1_VIA_ENCL_DIR
                            - tech.VIA_SIZE / 2 - tech.MET2_VIA_ENCL)
        half = tech.VIA_SIZE / 2 + tech.MET2_VIA_ENCL
        rect(layout, cell, "met2", centre - half, unique_drains[0][0], centre + half, unique_drains[-1][1])
        for bottom, top in unique_drains:
            middle = snap((bottom + top) / 2)
            rect(layout, cell, "via", centre - tech.VIA_SIZE / 2, middle - tech.VIA_SIZE / 2,
                 centre + tech.VIA_SIZE / 2, middle + tech.VIA_SIZE / 2)

    # A narrow bus can leave the ring closer to an outer lower bar than licon.9 allows.
    source_edge = tech.MET1_SPACE
    if unit.gate_contacts == "both":
        source_edge = max(source_edge, snap(LOWER_CONTACT + tech.LICON_SIZE + tech.LICON_TAP_SPACE
                                            - LOWER_CENTRE - unit.bus_width / 2))
    top_edge = source_edge if unit.multiplier % 2 == 0 else tech.MET1_SPACE
    outline = (-MARGIN, snap(low - source_edge), snap(right + MARGIN), snap(high + top_edge))
    edge = tech.MET1_SPACE - PAD_OFFSET
    terminals = {
        "d": (edge, drain_buses[0][0], right - edge, drain_buses[0][1]),
        "s": (edge, source_buses[0][0], right - edge, source_buses[0][1]),
        "g": (pad_left, pads[0][0], pad_right, pads[0][1]),
    }
    return cell, outline, terminals


def _unique(buses):
    seen = []
    for bus in sorted(buses):
        if not seen or abs(seen[-1][0] - bus[0]) > 1e-6:
            seen.append(bus)
    return seen
