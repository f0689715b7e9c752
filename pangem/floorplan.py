# ==================================================================
# floorplan.py  Pictures of a block's layout from its GDS
# ==================================================================
import os
import sys
from pathlib import Path

import klayout.lay as lay

from .layout import read_gds

PIXELS = 1200


class FloorplanError(Exception):
    pass


def layer_properties():
    """The kit's KLayout layer colours, which must be there."""
    path = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / \
        "tech" / "sky130A.lyp"
    if not path.is_file():
        raise FloorplanError(f"{path}: the kit's layer properties are missing")
    return path


def view(gds, depth):
    """A white view of the GDS in the kit's colours, drawn to the given depth of hierarchy, with the
    top cell's name and box."""
    drawing = read_gds(gds, FloorplanError)
    if len(drawing.top_cells()) != 1:
        raise FloorplanError(f"{gds}: {len(drawing.top_cells())} top cells where one is expected")
    picture = lay.LayoutView()
    picture.load_layout(str(gds), True)
    picture.load_layer_props(str(layer_properties()))
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("cell-box-visible", "true"),
                       ("cell-box-color", "#000000"), ("cell-box-text-font", "2")):
        picture.set_config(key, value)
    picture.min_hier_levels = 0
    picture.max_hier_levels = depth
    picture.zoom_fit()
    top = drawing.top_cell()
    return picture, top.name, top.dbbox()


def write(gds, folder, pixels=PIXELS):
    """The floorplan (placed cells as named boxes over the top routes) and the whole layout, as PNG."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for suffix, depth in (("floorplan", 1), ("layout", 99)):
        picture, name, box = view(gds, depth)
        scale = pixels / max(box.width(), box.height())
        path = folder / f"{name}_{suffix}.png"
        picture.save_image(str(path), max(64, round(box.width() * scale)), max(64, round(box.height() * scale)))
        if not path.is_file() or path.stat().st_size == 0:
            raise FloorplanError(f"{path}: KLayout wrote no picture")
        written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m pangem.floorplan GDS FOLDER", file=sys.stderr)
        return 2
    try:
        for path in write(*argv):
            print(f"wrote {path}")
    except FloorplanError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
