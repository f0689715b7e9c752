# ==================================================================
# test_checker.py  Layout invariants on drawn and synthetic cases
# ==================================================================
import klayout.db as db
import pytest

from pangem import cells, checker, layout as drawing, tech
from pangem.checker import Channel, CheckError

from conftest import CASES

LIMITS = {"centroid_um": 0.005}
PAIR = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}


def row(pattern, pitch=0.48, y=0.5, island=0, offset=0.0):
    """Synthetic channels of one row, a letter a finger, '.' a dummy tied to s."""
    channels = []
    for index, letter in enumerate(pattern):
        x = offset + index * pitch
        if letter == ".":
            channels.append(Channel(x, y, 0.15, "s", frozenset({"s"}), island))
        else:
            drain, gate, source = PAIR[letter]
            channels.append(Channel(x, y, 0.15, gate, frozenset({drain, source}), island))
    return channels


def group(*members):
    return [[frozenset(member) for member in members]]


# ------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------

def test_abba_shares_one_centroid():
    offsets = checker.centroid_offsets(row(".ABBA."), PAIR, group("A", "B"))
    assert offsets[0][1] == pytest.approx(0.0, abs=1e-12)


def test_aabb_does_not():
    offsets = checker.centroid_offsets(row(".AABB."), PAIR, group("A", "B"))
    assert offsets[0][1] == pytest.approx(2 * 0.48)


@pytest.mark.parametrize("shift, passes", [(0.0051, False), (0.0049, True), (0.005, True)])
def test_offset_against_the_tolerance(shift, passes):
    channels = row("A") + row("B", offset=shift)
    found = checker.Declared(PAIR, group("A", "B"), [], "vss", True)
    passed, text = checker.check_centroid(channels, found, 0.005)
    assert passed is passes, text


def test_worst_group_is_the_same_in_both_orders():
    near = ("A | B", 0.002)
    far = ("C | D", 0.009)
    assert checker.worst([near, far]) == far
    assert checker.worst([far, near]) == far


def test_centroid_of_a_small_pattern_by_hand(tmp_path):
    # small_pair: length 0.15, gap 0.33, pitch 0.48, diffusion end 0.29 um;
    # A on gates 1, 2, 7 and 8 of .AABBBBAA. has its mean gate index at 4.5.
    layout, _ = cells.draw("small_pair")
    channels = checker.extract(_saved(layout, "small_pair", tmp_path), "small_pair", "vss")
    x, y = checker.centroid(checker.members_of(channels, PAIR, {"A"}))
    assert x == pytest.approx(0.29 + 4.5 * 0.48 + 0.15 / 2, abs=1e-6)
    assert y == pytest.approx(1.0 / 2, abs=1e-6)


def test_a_member_with_no_gate_cannot_be_evaluated():
    with pytest.raises(CheckError, match="no gate of B"):
        checker.centroid_offsets(row(".AA."), PAIR, group("A", "B"))


# ------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------

def test_rows_closed_by_dummies_pass():
    rows, missing = checker.open_row_ends(row(".ABBA.") + row(".BAAB.", island=1, y=3.0))
    assert (rows, missing) == (2, [])


@pytest.mark.parametrize("pattern, end", [("ABBA.", "left"), (".ABBA", "right")])
def test_a_missing_end_dummy_fails_on_either_end(pattern, end):
    _, missing = checker.open_row_ends(row(pattern))
    assert [item[1] for item in missing] == [end]


def test_a_drawn_row_without_its_last_dummy_fails(tmp_path):
    layout, top = cells.draw("small_pair")
    poly = layout.layer(*tech.LAYERS["poly"])
    diff = db.Region(top.shapes(layout.layer(*tech.LAYERS["diff"])))
    gates = db.Region(top.shapes(poly)).merged() & diff
    last = max(gates.each(), key=lambda gate: gate.bbox().left).bbox()
    cut = db.Region(top.shapes(poly)) - db.Region(db.Box(last.left, last.bottom, last.right, last.top))
    top.shapes(poly).clear()
    top.shapes(poly).insert(cut)
    lines = _check(layout, "small_pair", tmp_path)
    assert lines["dummies"][0] is False
    assert "right end" in lines["dummies"][1]


# ------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------

def test_a_one_grid_gap_in_the_ring_fails(tmp_path):
    layout, top = cells.draw("lo_quad")
    tap = layout.layer(*tech.LAYERS["tap"])
    ring = db.Region(top.shapes(tap)).merged().bbox()
    gap = db.Box(ring.right - 1000, ring.center().y, ring.right + 10, ring.center().y + int(tech.GRID / tech.DBU))
    opened = db.Region(top.shapes(tap)) - db.Region(gap)
    top.shapes(tap).clear()
    top.shapes(tap).insert(opened)
    lines = _check(layout, "lo_quad", tmp_path)
    assert lines["guard_ring"][0] is False
    assert "64 of 64 RF gates outside a closed p-tap ring on vss" in lines["guard_ring"][1]


def test_a_device_outside_the_ring_fails():
    channels = row(".AB.")
    channels[1].inside = True
    found = checker.Declared(PAIR, [], ["A", "B"], "vss", True)
    passed, text = checker.check_guard_ring(channels, found)
    assert not passed
    assert text.startswith("1 of 2 RF gates outside")


def test_the_drawn_cells_hold_every_invariant(tmp_path):
    limit = checker.limits("spec/invariants.toml")
    for cell in ("nfet_quad_unit", "gm_pair", "lo_quad", "bias_mirror"):
        cells.write_gds(cell, tmp_path / f"{cell}.gds")
        for _, name, passed, text in checker.check_cell(cell, tmp_path, limit):
            assert passed, f"{cell} {name}: {text}"


# ------------------------------------------------------------------
# Inputs that cannot be evaluated
# ------------------------------------------------------------------

def test_a_missing_layout_fails(tmp_path):
    lines = checker.check_cell("small_pair", tmp_path, LIMITS)
    assert all(not passed and "layout is missing" in text for _, _, passed, text in lines)


@pytest.mark.parametrize("cell, message", [("nfet_no_params", "parameter file is missing"),
                                           ("nfet_garbled", "garbled parameter file"),
                                           ("array_unknown_group", "unknown device C")])
def test_bad_parameter_files_fail(cell, message, tmp_path):
    lines = checker.check_cell(cell, tmp_path, LIMITS, CASES)
    assert all(not passed and message in text for _, _, passed, text in lines)


def test_a_missing_invariants_file_fails(tmp_path):
    with pytest.raises(CheckError, match="invariants file is missing"):
        checker.limits(tmp_path / "invariants.toml")


def test_a_garbled_invariants_file_fails():
    with pytest.raises(CheckError, match="garbled invariants file"):
        checker.limits(CASES / "invariants" / "garbled.toml")


def test_the_command_fails_on_a_miss(tmp_path, capsys):
    assert checker.main(["small_pair", "--gds", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def _saved(layout, cell, folder):
    path = folder / f"{cell}.gds"
    drawing.write_gds(layout, path)
    return path


def _check(layout, cell, folder):
    _saved(layout, cell, folder)
    return {name: (passed, text) for _, name, passed, text in checker.check_cell(cell, folder, LIMITS)}
