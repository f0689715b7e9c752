# ==================================================================
# test_build.py  Cell list, schematics and GDS of a build
# ==================================================================
import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from pangem import __main__ as command
from pangem import cells


def _script():
    spec = importlib.util.spec_from_file_location("schematics", Path("cells", "schematics.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _schematics():
    return _script().sheets()


def test_the_cell_list_agrees_everywhere():
    library = cells.library()
    assert library
    make = subprocess.run(["make", "--always-make", "--dry-run", "gds"], capture_output=True, text=True, check=True)
    assert [line.split()[-1] for line in make.stdout.splitlines() if "pangem gds" in line] == library + ["mixer"]
    assert sorted(_schematics()) == sorted(library + ["mixer"])
    assert sorted(path.parent.name for path in Path("cells").glob("*/params.py")) == sorted(library + ["mixer"])


def test_an_nfet_unit_added_to_the_library_gets_its_schematic(tmp_path):
    # a copy of nfet_quad_unit, as a cell is added: a parameter file and a line of the list
    root = tmp_path / "cells"
    for cell in cells.library():
        (root / cell).mkdir(parents=True)
        (root / cell / "params.py").write_text(cells.parameter_file(cell).read_text())
    (root / "nfet_added").mkdir()
    (root / "nfet_added" / "params.py").write_text(cells.parameter_file("nfet_quad_unit").read_text())
    sheets = _script().sheets(cells.library() + ["nfet_added"], root)
    assert sheets["nfet_added"].source() == sheets["nfet_quad_unit"].source()


def test_a_cell_without_a_plan_or_a_plan_without_a_cell_fails(tmp_path):
    script = _script()
    root = tmp_path / "cells"
    for cell in cells.library():
        (root / cell).mkdir(parents=True)
        (root / cell / "params.py").write_text(cells.parameter_file(cell).read_text())
    (root / "pair_added").mkdir()
    (root / "pair_added" / "params.py").write_text(cells.parameter_file("small_pair").read_text())
    try:
        script.sheets(cells.library() + ["pair_added"], root)
    except ValueError as error:
        assert "pair_added: the library lists it, but cells/schematics.py has no plan of it" in str(error)
    else:
        raise AssertionError("a cell with no plan got a schematic")
    try:
        script.sheets([cell for cell in cells.library() if cell != "small_pair"], root)
    except ValueError as error:
        assert "plans small_pair, which the library does not list" in str(error)
    else:
        raise AssertionError("a plan with no cell passed")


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


# ------------------------------------------------------------------
# Make
# ------------------------------------------------------------------

def test_make_pex_rebuilds_an_empty_extracted_netlist():
    # signoff refuses to write over a netlist that it did not write, and an empty one is such a file
    netlist = Path("build/extracted/nfet_min.spice")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("")
    run = subprocess.run(["make", "pex", "CELLS=nfet_min"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert netlist.read_text().startswith("* nfet_min, extracted by Magic")


def test_jobs_reach_signoff_and_default_to_every_core():
    given = subprocess.run(["make", "--always-make", "--dry-run", "test", "JOBS=2"], capture_output=True,
                           text=True, check=True).stdout
    assert "signoff extract -j 2 " in given and "signoff run -j 2 " in given
    default = subprocess.run(["make", "--always-make", "--dry-run", "test"], capture_output=True, text=True,
                             check=True).stdout
    assert re.search(r"^signoff run +signoff/mixer.toml$", default, re.M) and " -j" not in default
