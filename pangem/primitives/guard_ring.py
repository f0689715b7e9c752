# ==================================================================
# guard_ring.py  Closed p-tap guard ring on li1 and met1
# ==================================================================
from .. import tech
from ..layout import cut_row, pin, rect

RING_WIDTH = 0.34


def draw(layout, cell, inner, width=RING_WIDTH, net="vss", diffusion=None, label=True, implant="psdm"):
    """Draw a closed ring around the hole inner = (x1, y1, x2, y2), and return its outer box.

    diffusion is the box that holds every n-diffusion in the hole, the whole hole where not given,
    and an empty tuple where the hole holds none. The ring goes unlabelled where the cell labels its
    net elsewhere. An n implant makes it the n-tap ring of a well.
    """
    if width < tech.LICON_SIZE + 2 * tech.DIFF_LICON_ENCL - 1e-9:
        raise ValueError(f"ring width {width} um cannot hold a licon")
    x1, y1, x2, y2 = inner
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError(f"ring hole {inner} is empty")
    if diffusion != () and tap_distance(inner, diffusion or inner) > tech.TAP_DISTANCE + 1e-9:
        raise ValueError(f"n-diffusion in the ring hole lies more than {tech.TAP_DISTANCE} um from the tap (LU.2)")
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], y2, outer[2], outer[3]),      # top, full width
        (outer[0], outer[1], outer[2], y1),      # bottom, full width
        (outer[0], y1, x1, y2),                  # left, between them
        (x2, y1, outer[2], y2),                  # right
    ]
    for index, side in enumerate(sides):
        rect(layout, cell, "tap", *side)
        rect(layout, cell, "li", *side)
        rect(layout, cell, "met1", *side)
        full = index < 2
        cut_row(layout, cell, "licon", tech.LICON_SIZE, tech.LICON_SPACE, *side,
                margin=tech.TAP_LICON_ENCL_DIR if full else tech.LICON_SPACE)
        cut_row(layout, cell, "mcon", tech.MCON_SIZE, tech.MCON_SPACE, *side,
                margin=tech.MET1_MCON_ENCL_DIR if full else tech.MCON_SPACE)

    # implant over the tap, on both edges
    enclosure = tech.SDM_DIFF_ENCL
    rect(layout, cell, implant, outer[0] - enclosure, y2 - enclosure, outer[2] + enclosure, outer[3] + enclosure)
    rect(layout, cell, implant, outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, y1 + enclosure)
    rect(layout, cell, implant, outer[0] - enclosure, y1 + enclosure, x1 + enclosure, y2 - enclosure)
    rect(layout, cell, implant, x2 - enclosure, y1 + enclosure, outer[2] + enclosure, y2 - enclosure)

    if label:
        bottom = (outer[0], outer[1], outer[2], y1)
        pin(layout, cell, "met1", net, *_middle(bottom, width))
    return outer


def tap_distance(inner, diffusion):
    """The farthest that a point of the diffusion box lies from the nearest side of the hole."""
    reach = []
    for low, high, first, last in ((inner[0], inner[2], diffusion[0], diffusion[2]),
                                   (inner[1], inner[3], diffusion[1], diffusion[3])):
        middle = min(max((low + high) / 2, first), last)
        reach.append(min(middle - low, high - middle))
    return min(reach)


def _middle(box, size):
    x1, y1, x2, y2 = box
    centre = round((x1 + x2) / 2, 3)
    return (tech.snap(centre - size / 2), y1, tech.snap(centre + size / 2), y2)
