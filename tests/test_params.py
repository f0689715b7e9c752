# ==================================================================
# test_params.py  Bad parameter files through every command
# ==================================================================
import shutil
from pathlib import Path

import pytest

from pangem import __main__ as command
from pangem import cells, checker, params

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


# ------------------------------------------------------------------
# Block sizes against the devices of the schematic
# ------------------------------------------------------------------

MIXER = Path("cells/mixer")


def _mixer_copy(root, cell, changes):
    """A block of the mixer's schematic under another name, its parameter file altered by changes."""
    folder = root / cell
    folder.mkdir(parents=True)
    shutil.copy(MIXER / "mixer.sch", folder / f"{cell}.sch")
    values = params.load(MIXER / "params.py")
    sizes = {name: value for name, value in (values["sizes"] | changes).items() if value is not None}
    (folder / "params.py").write_text("".join(f"{name} = {value!r}\n"
                                              for name, value in (values | {"sizes": sizes}).items()))
    return root


# the mixer's parameter file with one change each, as the review ran them
REPORTED = [
    ("block_gate_nm",       {"gm_length": 300},
     "size gm_length 300 um is the gate length of M1 (nfet_01v8), which must lie from 0.15 to 20.0 um"),
    ("block_spare_size",    {"spare_width": 2.0},
     "unknown size spare_width, which no device of block_spare_size.sch takes"),
    ("block_misspelt_size", {"load_width": None, "load_widht": 1.41},
     "missing size load_width of block_misspelt_size.sch, and unknown size load_widht"),
]


@pytest.mark.parametrize("cell, changes, reason", REPORTED, ids=[cell for cell, *_ in REPORTED])
@pytest.mark.parametrize("view", ["gds", "netlist"])
def test_a_bad_block_of_the_mixer_gives_one_error_and_writes_nothing(cell, changes, reason, view, tmp_path,
                                                                      capsys):
    root = _mixer_copy(tmp_path / "cells", cell, changes)
    build = tmp_path / "build"
    assert command.main([view, cell, "--root", str(root), "--out", str(build)]) == 1
    captured = capsys.readouterr()
    _one_error(captured.err, cell, reason)
    assert captured.out == ""
    assert not any(path.is_file() for path in build.rglob("*"))


@pytest.mark.parametrize("cell, changes, reason", REPORTED, ids=[cell for cell, *_ in REPORTED])
def test_the_checker_gives_the_same_error_for_a_block(cell, changes, reason, tmp_path, capsys):
    root = _mixer_copy(tmp_path / "cells", cell, changes)
    assert checker.main([cell, "--root", str(root), "--gds", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2, lines
    assert "parameters" in lines[0] and "FAIL" in lines[0]
    _one_error(lines[0].split("FAIL", 1)[1].strip(), cell, reason)


def test_the_mixer_parameter_file_is_taken():
    block, _ = cells.primitive("mixer")
    assert block["sizes"]["gm_length"] == 0.3


# Each size just past a bound of its device, and the same size at the bound
PAST = [
    ({"gm_length": 0.145},   "size gm_length 0.145 um is the gate length of M1 (nfet_01v8), which must lie "
                             "from 0.15 to 20.0 um"),
    ({"gm_length": 20.005},  "size gm_length 20.005 um is the gate length of M1"),
    ({"gm_length": 0.302},   "size gm_length 0.302 um is the gate length of M1 (nfet_01v8), which must be on "
                             "the 0.005 um grid"),
    ({"gm_width": 14.94},    "size gm_width / gm_fingers 0.415 um is the finger width of M1 (nfet_01v8), "
                             "which must lie from 0.42 to 100.0 um"),
    ({"gm_width": 3600.18},  "size gm_width / gm_fingers 100.005 um is the finger width of M1"),
    ({"gm_width": 306.1},    "size gm_width / gm_fingers 8.502778 um is the finger width of M1 (nfet_01v8), "
                             "which must be on the 0.005 um grid"),
    ({"ref_width": 0.415},   "size ref_width / ref_fingers 0.415 um is the finger width of MREF"),
    ({"load_width": 1.405},  "size load_width 1.405 um is the width of RL1 (res_high_po), which must be one "
                             "that the kit models, 0.35, 0.69, 1.41, 2.85 or 5.73 um"),
    ({"load_width": 1.415},  "size load_width 1.415 um is the width of RL1"),
    ({"load_width": 0.345},  "size load_width 0.345 um is the width of RL1"),
    ({"load_width": 5.735},  "size load_width 5.735 um is the width of RL1"),
    ({"degen_length": 0.505}, "size degen_length 0.505 um is the length of RS1 (res_high_po), which must lie "
                              "from 0.51 to 100.0 um"),
    ({"degen_length": 100.005}, "size degen_length 100.005 um is the length of RS1"),
    ({"degen_length": 0.512}, "size degen_length 0.512 um is the length of RS1 (res_high_po), which must be on "
                              "the 0.005 um grid"),
    ({"couple_side": 0.995}, "size couple_side 0.995 um is the width of CC1 (cap_mim_m3_1), which must lie "
                             "from 1.0 to 100.0 um"),
    ({"couple_side": 100.005}, "size couple_side 100.005 um is the width of CC1"),
    ({"decouple_side": 0.995}, "size decouple_side 0.995 um is the width of CB (cap_mim_m3_1)"),
    ({"degen_units": 1001},  "size degen_units 1001 is above the largest drawable 1000"),
    ({"degen_units": 2.0},   "size degen_units must be a whole number of at least 1, not 2.0"),
    ({"gm_fingers": 0},      "size gm_fingers must be a whole number of at least 1, not 0"),
    ({"bias_length": None},  "missing size bias_length of block_past.sch"),
    ({"gm_fingers": None, "gm_finger": 36}, "missing size gm_fingers of block_past.sch, and unknown size "
                                            "gm_finger"),
    ({"gm_drain_area": 42.84}, "size gm_drain_area is worked out from gm_width and gm_fingers, so the file "
                               "cannot give it"),
]

AT = [
    {"gm_length": 0.15},
    {"gm_length": 20.0},
    {"gm_width": 15.12},
    {"gm_width": 3600.0},
    {"ref_width": 0.42},
    {"load_width": 0.35},
    {"load_width": 5.73},
    {"degen_length": 100.0},
    {"couple_side": 1.0},
    {"couple_side": 100.0},
    {"degen_units": 1000},
    {"gm_fingers": 1, "gm_width": 8.5},
]


@pytest.mark.parametrize("changes, reason", PAST, ids=[str(changes) for changes, _ in PAST])
def test_a_block_size_just_past_its_device_bound_fails(changes, reason, tmp_path, capsys):
    root = _mixer_copy(tmp_path / "cells", "block_past", changes)
    build = tmp_path / "build"
    assert command.main(["netlist", "block_past", "--root", str(root), "--out", str(build)]) == 1
    captured = capsys.readouterr()
    _one_error(captured.err, "block_past", reason)
    assert not any(path.is_file() for path in build.rglob("*"))


@pytest.mark.parametrize("changes", AT, ids=[str(changes) for changes in AT])
def test_a_block_size_at_its_device_bound_is_taken(changes, tmp_path):
    root = _mixer_copy(tmp_path / "cells", "block_at", changes)
    block, _ = cells.primitive("block_at", root)
    assert block["sizes"].items() >= changes.items()


def test_a_block_at_its_bounds_is_netlisted(tmp_path):
    changes = {"gm_length": 20.0, "gm_width": 3600.0, "load_width": 5.73, "couple_side": 100.0}
    root = _mixer_copy(tmp_path / "cells", "block_at", changes)
    assert command.main(["netlist", "block_at", "--root", str(root), "--out", str(tmp_path / "build")]) == 0
    text = (tmp_path / "build" / "netlist" / "block_at.spice").read_text()
    assert "L=20.0 W=3600.0 nf=36" in text
    assert "W=5.73 L=1.3" in text


SCHEMATIC_FAULTS = [
    ("block_pfet",           "size p_length is on M1 (pfet_01v8), a device whose bounds are not known"),
    ("block_count_on_width", "size bias_units is the width of R1 (res_high_po), a length in um, so its name "
                             "cannot end in _fingers or _units"),
    ("block_width_on_count", "size bias_width is the count mult of R1 (res_high_po), so its name must end in "
                             "_fingers or _units"),
    ("block_size_on_sa",     "size gm_length is on sa of M1 (nfet_01v8), which takes no size of the block"),
    ("block_size_on_area",   "size gm_width is on ad of M1 (nfet_01v8), which is worked out from the width "
                             "and fingers"),
]


@pytest.mark.parametrize("cell, reason", SCHEMATIC_FAULTS, ids=[cell for cell, _ in SCHEMATIC_FAULTS])
@pytest.mark.parametrize("view", ["gds", "netlist"])
def test_a_size_misplaced_in_the_schematic_gives_one_error(cell, reason, view, tmp_path, capsys):
    assert command.main([view, cell, "--root", str(CASES), "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    _one_error(captured.err, cell, reason)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


UNREADABLE = [
    ("block_nf_fraction",        "block_nf_fraction.sch:7: nf=2.5 of M1 is no whole number, so the finger "
                                 "width of gm_width cannot be worked out"),
    ("block_garbled_schematic",  "block_garbled_schematic.sch:7: garbled schematic, a brace opened here is "
                                 "never closed"),
    ("block_garbled_attributes", "block_garbled_attributes.sch:7: garbled attributes"),
    ("block_no_schematic",       "block_no_schematic.sch: schematic is missing"),
]


@pytest.mark.parametrize("cell, reason", UNREADABLE, ids=[cell for cell, _ in UNREADABLE])
@pytest.mark.parametrize("view", ["gds", "netlist"])
def test_a_schematic_that_cannot_be_read_fails(cell, reason, view, tmp_path, capsys):
    assert command.main([view, cell, "--root", str(CASES), "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {CASES / cell}/")
    assert reason in lines[0]
    assert not any(path.is_file() for path in tmp_path.rglob("*"))
