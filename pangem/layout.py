# ==================================================================
# layout.py  Drawing helpers on klayout.db in um
# ==================================================================
import math
from pathlib import Path

import klayout.db as db

from . import tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    for name, (layer, datatype) in tech.LAYERS.items():
        layout.layer(layer, datatype)
    return layout


def layer_index(layout, name):
    layer, datatype = tech.LAYERS[name]
    return layout.layer(layer, datatype)


def to_dbu(value):
    return int(round(value / tech.DBU))


def floor_grid(value):
    return round(math.floor(round(value / tech.GRID, 6)) * tech.GRID, 6)


def rect(layout, cell, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty {name} rectangle ({x1}, {y1}) to ({x2}, {y2})")
    box = db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
    cell.shapes(layer_index(layout, name)).insert(box)
    return box


def label(layout, cell, name, text, x, y):
    cell.shapes(layer_index(layout, name)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))


def pin(layout, cell, metal, text, x1, y1, x2, y2):
    """A port, as a pin shape on one metal with its text at the centre."""
    rect(layout, cell, f"{metal}_pin", x1, y1, x2, y2)
    label(layout, cell, f"{metal}_label", text, (x1 + x2) / 2, (y1 + y2) / 2)


def centred_count(length, size, space, margin=0.0):
    """Cuts of one size and spacing that fit in a length, and the first cut's offset."""
    usable = length - 2 * margin
    count = int(math.floor(round((usable + space) / (size + space), 6)))
    if count < 1:
        return 0, 0.0
    span = count * size + (count - 1) * space
    return count, margin + floor_grid((usable - span) / 2)


def cut_row(layout, cell, name, size, space, x1, y1, x2, y2, margin=0.0):
    """Square cuts in one line along the longer side of a box, and how many there are."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    across = (y2 - y1) if horizontal else (x2 - x1)
    count, first = centred_count(length, size, space, margin)
    offset = floor_grid((across - size) / 2)
    for index in range(count):
        start = first + index * (size + space)
        if horizontal:
            rect(layout, cell, name, x1 + start, y1 + offset, x1 + start + size, y1 + offset + size)
        else:
            rect(layout, cell, name, x1 + offset, y1 + start, x1 + offset + size, y1 + start + size)
    return count


def write_gds(layout, path):
    # Time stamps are left out, so that two builds of one commit are equal byte for byte.
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def read_gds(path, error):
    """The layout of a GDS file, or the given exception where it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable layout: {failure}") from None
    return layout
