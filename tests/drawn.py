# ==================================================================
# drawn.py  Reading drawn layouts back in the tests
# ==================================================================
import klayout.db as db

from pangem import tech
from pangem.layout import layer_index


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged()


def net_of_label(layout, cell, text):
    """The gate poly reached from a met1 label through mcon, li1 and licon."""
    labels = [shape.text for shape in cell.shapes(layer_index(layout, "met1_label")).each()
              if shape.is_text() and shape.text.string == text]
    assert len(labels) == 1, f"label {text}: {len(labels)} found"
    point = labels[0].trans.disp
    seed = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    metal = region(layout, cell, "met1").interacting(seed)
    local = region(layout, cell, "li").interacting(region(layout, cell, "mcon") & metal)
    return region(layout, cell, "poly").interacting(region(layout, cell, "licon") & local)


def gates(layout, cell):
    return (region(layout, cell, "poly") & region(layout, cell, "diff")).merged()


def area(shapes):
    return shapes.area() * tech.DBU ** 2
