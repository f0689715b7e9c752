# ==================================================================
# test_params.py  Bad parameter files through every command
# ==================================================================
import shutil

import pytest

from pangem import __main__ as command
from pangem import checker

from conftest import CASES

# Each file, tried as a new user would, with the reason it must give
BAD = [
    ("array_rows_string",    "rows must be a list of pattern strings, not 'ABBA'"),
    ("array_one_member",     "matched group ['A', 'A'] names a device twice"),
    ("array_unknown_group",  "matched group ['A', 'C'] names unknown device C"),
    ("array_rf_unknown",     "rf names unknown device C"),
    ("array_unplaced",       "device B is declared but placed in no row"),
    ("array_uncentred",      "row 'A B' cannot be centred on the 0.005 um grid"),
    ("array_long_row",       "400002 gates is above the largest cell of 2000 gates"),
    ("nfet_million_fingers", "fingers must be at most 2000, not 1000000"),
    ("nfet_billion_fingers", "fingers must be at most 2000, not 1000000000"),
    ("nfet_wide",            "width 1000000.0 um is above the largest finger width 100.0 um"),
    ("nfet_garbled",         "garbled parameter file"),
    ("nfet_no_params",       "parameter file is missing"),
    ("res_narrow",           "width 0.3 um is not one that the kit models, which are 0.35, 0.69, 1.41, 2.85, "
                             "5.73 um (P+ poly.1a)"),
    ("res_garbled",          "garbled parameter file"),
    ("res_no_devices",       "missing parameter devices"),
    ("cap_narrow",           "width 0.99 um is below the kit's least MiM side 1.0 um (capm.1)"),
    ("cap_dummies",          "unknown parameter dummies"),
    ("pnp_emitter_half",     "emitter 0.5 um is not one that the kit models, which are 0.68 x 0.68 and "
                             "3.4 x 3.4 um"),
    ("pnp_rows_uneven",      "rows must be of one length, so that the dummies close a rectangle, not [2, 3]"),
    ("pnp_no_emitter",       "missing parameter emitter"),
]

BLOCKS = [
    ("block_bad_size",  "size gm_width must be a positive number, not -306.0"),
    ("block_zero_size", "size gm_width must be a positive number, not 0.0"),
    ("block_huge_size", "size gm_width 1000000.0 is above the largest drawable 10000"),
]


def _one_error(text, cell, reason):
    lines = [line for line in text.splitlines() if line.strip()]
    assert len(lines) == 1, text
    assert lines[0].startswith("error: ")
    assert f"{cell}/params.py" in lines[0]
    assert reason in lines[0]


@pytest.mark.parametrize("cell, reason", BAD + BLOCKS)
@pytest.mark.parametrize("view", ["gds", "netlist"])
def test_a_bad_file_gives_one_error_and_writes_nothing(cell, reason, view, tmp_path, capsys):
    assert command.main([view, cell, "--root", str(CASES), "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    _one_error(captured.err, cell, reason)
    assert captured.out == ""
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


@pytest.mark.parametrize("cell, reason", BAD)
def test_the_checker_gives_the_same_error(cell, reason, tmp_path, capsys):
    assert checker.main([cell, "--root", str(CASES), "--gds", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2, lines
    assert "parameters" in lines[0] and "FAIL" in lines[0]
    _one_error(lines[0].split("FAIL", 1)[1].strip(), cell, reason)
    assert lines[1] == f"checker: 0 of {len(checker.INVARIANTS)} invariants hold"


def test_a_stale_view_is_removed_by_a_failed_build(tmp_path):
    root = tmp_path / "cells"
    shutil.copytree(CASES / "nfet_odd", root / "nfet_odd")
    build = tmp_path / "build"
    assert command.main(["gds", "nfet_odd", "--root", str(root), "--out", str(build)]) == 0
    assert (build / "gds" / "nfet_odd.gds").is_file()
    shutil.copy(CASES / "nfet_wide" / "params.py", root / "nfet_odd" / "params.py")
    assert command.main(["gds", "nfet_odd", "--root", str(root), "--out", str(build)]) == 1
    assert not (build / "gds" / "nfet_odd.gds").exists()


def test_every_good_cell_is_built_past_a_bad_one(tmp_path, capsys):
    root = tmp_path / "cells"
    for cell in ("nfet_odd", "nfet_wide", "nfet_short", "array_odd_unit"):
        shutil.copytree(CASES / cell, root / cell)
    shutil.copytree("cells/nfet_min", root / "nfet_min")
    names = ["nfet_min", "nfet_wide", "nfet_odd", "nfet_short", "array_odd_unit"]
    assert command.main(["gds", *names, "--root", str(root), "--out", str(tmp_path / "build")]) == 1
    captured = capsys.readouterr()
    built = sorted(path.stem for path in (tmp_path / "build" / "gds").glob("*.gds"))
    assert built == ["nfet_min", "nfet_odd"]
    assert len(captured.err.splitlines()) == 3
    assert captured.out.splitlines() == [f"wrote {tmp_path / 'build' / 'gds' / name}.gds"
                                         for name in ("nfet_min", "nfet_odd")]
