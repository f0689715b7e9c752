# ==================================================================
# test_floorplan.py  Pictures of a block's layout
# ==================================================================
import klayout.db as db
import pytest

from pangem import floorplan


def block(path, tops=1):
    drawing = db.Layout()
    drawing.dbu = 0.001
    part = drawing.create_cell("part")
    part.shapes(drawing.layer(68, 20)).insert(db.Box(0, 0, 5000, 3000))
    for index in range(tops):
        top = drawing.create_cell(f"block{index}")
        top.insert(db.CellInstArray(part.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Trans.M90, 12000, 0)))
        top.shapes(drawing.layer(69, 20)).insert(db.Box(4000, 1000, 8000, 1500))
    drawing.write(str(path))
    return path


def test_a_block_gives_its_floorplan_and_its_layout(tmp_path):
    written = floorplan.write(block(tmp_path / "block.gds"), tmp_path / "pictures", pixels=200)
    assert [path.name for path in written] == ["block0_floorplan.png", "block0_layout.png"]
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in written)


@pytest.mark.parametrize("case, says", [("missing", "no layout"), ("garbled", "unreadable layout"),
                                        ("two tops", "2 top cells")])
def test_a_missing_garbled_or_ambiguous_layout_fails(tmp_path, case, says):
    path = tmp_path / "block.gds"
    if case == "garbled":
        path.write_bytes(b"not a layout")
    elif case == "two tops":
        block(path, tops=2)
    with pytest.raises(floorplan.FloorplanError, match=says):
        floorplan.write(path, tmp_path / "pictures", pixels=200)


def test_missing_layer_colours_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(floorplan.FloorplanError, match="layer properties are missing"):
        floorplan.write(block(tmp_path / "block.gds"), tmp_path / "pictures", pixels=200)
