# ==================================================================
# test_build.py  Cell list, schematics and GDS of a build
# ==================================================================
import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

from pangem import __main__ as command
from pangem import cells


def _schematics():
    spec = importlib.util.spec_from_file_location("schematics", Path("cells", "schematics.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.sheets()


def test_the_cell_list_agrees_everywhere():
    library = cells.library()
    assert len(library) == 20
    make = subprocess.run(["make", "--always-make", "--dry-run", "gds"], capture_output=True, text=True, check=True)
    assert [line.split()[-1] for line in make.stdout.splitlines() if "pangem gds" in line] == library
    assert sorted(_schematics()) == sorted(library + ["mixer"])
    assert sorted(path.parent.name for path in Path("cells").glob("*/params.py")) == sorted(library + ["mixer"])


def test_the_committed_schematics_are_those_the_script_writes():
    for cell, sheet in _schematics().items():
        assert Path("cells", cell, f"{cell}.sch").read_text() == sheet.source(), cell


def test_a_missing_or_garbled_cell_list_fails(tmp_path, capsys):
    for text in ("", "[library]\ncells = 'gm_pair'\n", "[library\n"):
        path = tmp_path / "implementation.toml"
        path.write_text(text)
        try:
            cells.library(path)
        except cells.ParameterError as error:
            assert "[library]" in str(error)
        else:
            raise AssertionError(f"{text!r} gave a cell list")
    assert tomllib.loads(Path(cells.IMPLEMENTATION).read_text())["library"]["cells"] == cells.library()


def _dates(data):
    """The date fields of every BGNLIB and BGNSTR record of a GDS stream."""
    dates, offset = [], 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        kind = data[offset + 2:offset + 4]
        if length < 4:
            raise AssertionError(f"GDS record of length {length} at byte {offset}")
        if kind in (b"\x01\x02", b"\x05\x02"):
            dates.append(data[offset + 4:offset + length])
        offset += length
    return dates


def test_two_builds_of_a_cell_are_equal_byte_for_byte(tmp_path):
    # Two builds a second apart once differed in four bytes, the time stamps, which the
    # date fields show whenever the builds run.
    for build in ("first", "second"):
        assert command.main(["gds", "gm_pair", "--out", str(tmp_path / build)]) == 0
    first = (tmp_path / "first" / "gds" / "gm_pair.gds").read_bytes()
    second = (tmp_path / "second" / "gds" / "gm_pair.gds").read_bytes()
    assert len(first) > 1000
    assert first == second
    dates = _dates(first)
    assert len(dates) == 2
    assert all(date == bytes(24) for date in dates)


def test_the_cell_command_prints_the_library():
    run = subprocess.run([sys.executable, "-m", "pangem", "cells"], capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.split() == cells.library()
