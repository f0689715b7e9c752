# ==================================================================
# rows.py  Row geometry shared by the nfet unit and the arrays
# ==================================================================
import math

from .. import tech
from ..layout import centred_count, cut_row, rect
from ..tech import snap

# ------------------------------------------------------------------
# Bounds of a drawable cell
# ------------------------------------------------------------------

# No real cell comes near these; they stop a typing error from running for
# minutes or overflowing the layout's coordinates.
MAX_WIDTH = 100.0         # um per finger
MAX_LENGTH = 20.0         # um
MAX_GATES = 2000          # gates of one cell, dummies included
MAX_DUMMIES = 8           # at each row end
MAX_ROWS = 32

# ------------------------------------------------------------------
# Vertical plan around the diffusion
# ------------------------------------------------------------------

CONTACT_Y = tech.POLY_LICON_DIFF                                # gate licon from the diffusion
BAR_LOW = CONTACT_Y - tech.POLY_LICON_ENCL_DIR
BAR_HIGH = CONTACT_Y + tech.LICON_SIZE + tech.POLY_LICON_ENCL_DIR
MCON_STRIPE_HALF = tech.LICON_SIZE / 2 + tech.MET1_MCON_ENCL   # met1 over a strip's mcon
VIA_STRIPE_HALF = tech.VIA_SIZE / 2 + tech.MET1_VIA_ENCL       # met1 that lands a via

assert BAR_LOW >= tech.POLY_DIFF_SPACE
assert tech.LICON_SIZE >= tech.LI_WIDTH
assert 2 * MCON_STRIPE_HALF >= tech.MET1_WIDTH


# ------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------

def check_lengths(owner, names):
    """Lengths in um on the grid, a finger no narrower or shorter than the kit allows."""
    for name in names:
        value = getattr(owner, name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} must be a number in um, not {value!r}")
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{name} {value} um is off the {tech.GRID} um grid")
    if owner.width < tech.FET_WIDTH - 1e-9:
        raise ValueError(f"width {owner.width} um is below the kit's least transistor width "
                         f"{tech.FET_WIDTH} um (difftap.2)")
    if owner.length < tech.POLY_WIDTH - 1e-9:
        raise ValueError(f"length {owner.length} um is below the kit's least gate length "
                         f"{tech.POLY_WIDTH} um (poly.1a)")
    if owner.width > MAX_WIDTH + 1e-9:
        raise ValueError(f"width {owner.width} um is above the largest finger width {MAX_WIDTH} um")
    if owner.length > MAX_LENGTH + 1e-9:
        raise ValueError(f"length {owner.length} um is above the largest gate length {MAX_LENGTH} um")


def check_count(owner, name, low, high):
    """A whole number from low to high."""
    value = getattr(owner, name)
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < low:
        raise ValueError(f"{name} must be at least {low}, not {value}")
    if value > high:
        raise ValueError(f"{name} must be at most {high}, not {value}")


def check_gates(count):
    if count > MAX_GATES:
        raise ValueError(f"{count} gates is above the largest cell of {MAX_GATES} gates")


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def strip_plan(width):
    """Licon span, li1 span and mcon span of a strip across a finger of this width."""
    cuts, first = centred_count(width, tech.LICON_SIZE, tech.LICON_SPACE, tech.DIFF_LICON_ENCL_DIR)
    span = cuts * tech.LICON_SIZE + (cuts - 1) * tech.LICON_SPACE
    li_low = first - tech.LI_LICON_ENCL_DIR
    li_high = first + span + tech.LI_LICON_ENCL_DIR
    mcons, mcon_first = centred_count(li_high - li_low, tech.MCON_SIZE, tech.MCON_SPACE)
    mcon_low = li_low + mcon_first
    mcon_high = mcon_low + mcons * tech.MCON_SIZE + (mcons - 1) * tech.MCON_SPACE
    return (first, first + span), (li_low, li_high), (mcon_low, mcon_high)


def strip_contacts(layout, cell, width, centres):
    """Licon, li1 and mcon down each source or drain strip, returning li1 bottom and the mcon span."""
    (first, last), (li_low, li_high), (mcon_low, mcon_high) = strip_plan(width)
    span = last - first
    half = tech.LICON_SIZE / 2
    for centre in centres:
        cut_row(layout, cell, "licon", tech.LICON_SIZE, tech.LICON_SPACE,
                centre - half, first, centre + half, first + span)
        rect(layout, cell, "li", centre - half, li_low, centre + half, li_high)
        cut_row(layout, cell, "mcon", tech.MCON_SIZE, tech.MCON_SPACE,
                centre - half, mcon_low, centre + half, mcon_high)
    return li_low, mcon_low, mcon_high


def dummy_tie(layout, cell, width, inner, outer, direction, strip, li_low):
    """Poly bar under the dummies at one row end, tied in li1 to the end strip; returns its licon.

    Each dummy's gate joins its own diffusion at the row end, so that it is
    off and shorted whichever net that end strip carries.
    """
    low, high = band(-1, width, BAR_LOW, BAR_HIGH)
    cut_low, cut_high = band(-1, width, CONTACT_Y, CONTACT_Y + tech.LICON_SIZE)
    inset = tech.POLY_LICON_ENCL + 0.01
    reach = tech.LICON_SIZE + tech.POLY_LICON_ENCL + inset
    far = inner + direction * max(abs(outer - inner), reach)
    rect(layout, cell, "poly", min(inner, far), low, max(inner, far), high)
    cut = sorted((inner + direction * inset, inner + direction * (inset + tech.LICON_SIZE)))
    rect(layout, cell, "licon", cut[0], cut_low, cut[1], cut_high)
    near = cut[1] + tech.LI_LICON_ENCL_DIR if direction < 0 else cut[0] - tech.LI_LICON_ENCL_DIR
    column = (strip - tech.LICON_SIZE / 2, strip + tech.LICON_SIZE / 2)
    rect(layout, cell, "li", min(near, column[0]), cut_low, max(near, column[1]), cut_high)
    rect(layout, cell, "li", column[0], cut_low, column[1], li_low)
    return tuple(cut)


def band(side, width, near, far):
    """A band near to far from the diffusion, above it (side 1) or below it (side -1)."""
    if side == 1:
        return width + near, width + far
    return -far, -near
