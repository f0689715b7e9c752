# ==================================================================
# test_checker.py  Layout invariants on drawn and synthetic cases
# ==================================================================
import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pangem import cells, checker, layout as drawing, tech
from pangem.checker import INVARIANTS, Channel, CheckError, Declared
from pangem.layout import layer_index

from conftest import CASES

LIMITS = {"centroid_um": 0.005}
DEVICES = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s"), "C": ("dc", "gc", "s"), "D": ("dd", "gd", "s")}
PAIR = {letter: DEVICES[letter] for letter in "AB"}


def row(pattern, pitch=0.48, y=0.5, island=0, offset=0.0):
    """Synthetic channels of one row, a letter a finger, '.' a dummy tied to s."""
    channels = []
    for index, letter in enumerate(pattern):
        x = offset + index * pitch
        if letter == ".":
            channels.append(Channel(x, y, 0.15, "s", frozenset({"s"}), island))
        else:
            drain, gate, source = DEVICES[letter]
            channels.append(Channel(x, y, 0.15, gate, frozenset({drain, source}), island))
    return channels


def group(*members):
    return [[frozenset(member) for member in members]]


# ------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------

def test_abba_shares_one_centroid():
    offsets = checker.centroid_offsets(row(".ABBA."), PAIR, group("A", "B"))
    assert len(offsets) == 1
    assert offsets[0][1] == pytest.approx(0.0, abs=1e-12)


def test_aabb_does_not():
    offsets = checker.centroid_offsets(row(".AABB."), PAIR, group("A", "B"))
    assert [spread for _, spread in offsets] == [pytest.approx(2 * 0.48)]


@pytest.mark.parametrize("shift, passes", [(0.0051, False), (0.0049, True), (0.005, True)])
def test_offset_against_the_tolerance(shift, passes):
    channels = row("A") + row("B", offset=shift)
    found = Declared(PAIR, group("A", "B"), [], "vss", True)
    passed, text = checker.check_centroid(channels, found, 0.005)
    assert passed is passes, text


@pytest.mark.parametrize("order", [("C", "A", "B"), ("A", "B", "C")], ids=["far first", "far last"])
def test_the_largest_spread_of_a_group_of_three_in_either_order(order):
    channels = row("A") + row("B", offset=0.1) + row("C", offset=0.3)
    offsets = checker.centroid_offsets(channels, DEVICES, group(*order))
    assert [spread for _, spread in offsets] == [pytest.approx(0.3)]


def test_worst_group_is_the_same_in_both_orders():
    near = ("A | B", 0.002)
    far = ("C | D", 0.009)
    assert checker.worst([near, far]) == far
    assert checker.worst([far, near]) == far


@pytest.mark.parametrize("groups", [[("A", "B"), ("C", "D")], [("C", "D"), ("A", "B")]],
                         ids=["worst last", "worst first"])
def test_check_centroid_names_the_worst_group_in_either_order(groups):
    channels = (row("A") + row("B", offset=0.002)
                + row("C", y=3.0, island=1) + row("D", y=3.0, island=1, offset=0.009))
    found = Declared(DEVICES, [[frozenset(member) for member in pair] for pair in groups], [], "vss", True)
    passed, text = checker.check_centroid(channels, found, 0.005)
    assert not passed
    assert text == "worst C | D 9.0 nm (limit 5.0 nm)"


@pytest.mark.parametrize("limit_um", [math.inf, math.nan, -1.0, 0.0])
def test_check_centroid_refuses_a_limit_that_is_no_finite_positive_number(limit_um):
    channels = row("A") + row("B", offset=0.32)
    found = Declared(PAIR, group("A", "B"), [], "vss", True)
    with pytest.raises(CheckError, match="finite positive number"):
        checker.check_centroid(channels, found, limit_um)


def test_devices_on_the_same_nets_cannot_be_told_apart():
    # A and B are one device to the extraction, so any placement would give them one centroid.
    twins = {"A": ("d", "g", "s"), "B": ("s", "g", "d")}
    channels = [Channel(0.0, 0.5, 0.15, "g", frozenset({"d", "s"}), 0),
                Channel(5.0, 0.5, 0.15, "g", frozenset({"d", "s"}), 0)]
    found = Declared(twins, group("A", "B"), [], "vss", True)
    with pytest.raises(CheckError, match="cannot be told apart"):
        checker.check_centroid(channels, found, 0.005)


def test_centroid_of_a_small_pattern_by_hand(tmp_path):
    # small_pair: length 0.15, gap 0.33, pitch 0.48, diffusion end 0.29 um;
    # A on gates 1, 2, 7 and 8 of .AABBBBAA. has its mean gate index at 4.5.
    layout, _ = cells.draw("small_pair")
    channels = checker.extract(_saved(layout, "small_pair", tmp_path), "small_pair", "vss")
    x, y = checker.centroid(checker.members_of(channels, PAIR, {"A"}))
    assert x == pytest.approx(0.29 + 4.5 * 0.48 + 0.15 / 2, abs=1e-6)
    assert y == pytest.approx(1.0 / 2, abs=1e-6)


@pytest.mark.parametrize("limit_um, passes", [(0.319, False), (0.321, True)])
def test_a_drawn_320_nm_offset_against_the_limit(limit_um, passes, tmp_path):
    cells.write_gds("checker_offset", tmp_path / "checker_offset.gds", CASES)
    passed, text = _lines("checker_offset", tmp_path, {"centroid_um": limit_um}, CASES)["centroid"]
    assert passed is passes, text
    assert text.startswith("worst A | B 320.0 nm")


def test_a_member_with_no_gate_cannot_be_evaluated():
    with pytest.raises(CheckError, match="no gate of B"):
        checker.centroid_offsets(row(".AA."), PAIR, group("A", "B"))


# ------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------

ORDERS = {
    "reversed":           lambda channels: channels[::-1],
    "ends in the middle": lambda channels: channels[1:3] + [channels[-1], channels[0]] + channels[3:-1],
}


def test_rows_closed_by_dummies_pass():
    rows, missing = checker.open_row_ends(row(".ABBA.") + row(".BAAB.", island=1, y=3.0))
    assert (rows, missing) == (2, [])


@pytest.mark.parametrize("pattern, end", [("ABBA.", "left"), (".ABBA", "right")])
def test_a_missing_end_dummy_fails_on_either_end(pattern, end):
    _, missing = checker.open_row_ends(row(pattern))
    assert [item[1] for item in missing] == [end]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("pattern, end, x", [(".ABBA", "right", 4 * 0.48), ("ABBA.", "left", 0.0)])
def test_open_row_ends_of_channels_out_of_order(pattern, end, x, order):
    rows, missing = checker.open_row_ends(ORDERS[order](row(pattern)))
    assert rows == 1
    assert [(island, side, gate.x) for island, side, gate in missing] == [(0, end, pytest.approx(x))]


@pytest.mark.parametrize("order", ORDERS)
def test_a_closed_row_out_of_order_passes(order):
    assert checker.open_row_ends(ORDERS[order](row(".ABBA."))) == (1, [])


def test_a_drawn_row_without_its_last_dummy_fails(tmp_path):
    layout, top = cells.draw("small_pair")
    poly = layer_index(layout, "poly")
    diff = db.Region(top.shapes(layer_index(layout, "diff")))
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
    tap = layer_index(layout, "tap")
    ring = db.Region(top.shapes(tap)).merged().bbox()
    gap = db.Box(ring.right - 1000, ring.center().y, ring.right + 10, ring.center().y + int(tech.GRID / tech.DBU))
    opened = db.Region(top.shapes(tap)) - db.Region(gap)
    top.shapes(tap).clear()
    top.shapes(tap).insert(opened)
    lines = _check(layout, "lo_quad", tmp_path)
    assert lines["guard_ring"][0] is False
    assert "32 of 32 RF gates outside a closed p-tap ring on vss" in lines["guard_ring"][1]


def test_a_device_outside_the_ring_fails():
    channels = row(".AB.")
    channels[1].inside = True
    found = Declared(PAIR, [], ["A", "B"], "vss", True)
    passed, text = checker.check_guard_ring(channels, found)
    assert not passed
    assert text.startswith("1 of 2 RF gates outside")


@pytest.mark.parametrize("rf", [["A", "B"], ["B", "A"]])
def test_an_rf_device_with_no_gate_cannot_be_evaluated(rf):
    channels = row(".AA.")
    for channel in channels:
        channel.inside = True
    with pytest.raises(CheckError, match="no gate of RF device B"):
        checker.check_guard_ring(channels, Declared(PAIR, [], rf, "vss", True))


def _relabel(layout, top, name, old, new):
    texts = [shape for shape in top.shapes(layer_index(layout, name)).each()
             if shape.is_text() and shape.text_string == old]
    assert len(texts) == 1, f"label {old}: {len(texts)} found"
    texts[0].text_string = new


def _ring_on_another_net(layout, top):
    _relabel(layout, top, "met1_label", "vss", "vdd")


def _ring_without_implant(layout, top):
    layout.clear_layer(layer_index(layout, "psdm"))


def _gate_of_b_renamed(layout, top):
    _relabel(layout, top, "met2_label", "gb", "gx")


@pytest.mark.parametrize("change, passes, text", [
    (None,                 True,  "8 RF gates in a closed p-tap ring on vss"),
    (_ring_on_another_net, False, "8 of 8 RF gates outside a closed p-tap ring on vss"),
    (_ring_without_implant, False, "8 of 8 RF gates outside a closed p-tap ring on vss"),
    (_gate_of_b_renamed,   False, "cannot be evaluated: no gate of RF device B found"),
], ids=["as drawn", "ring on another net", "ring without implant", "no gate of B"])
def test_a_drawn_ring_of_two_rf_devices(change, passes, text, tmp_path):
    layout, top = cells.draw("checker_rf_pair", CASES)
    if change:
        change(layout, top)
    passed, found = _check(layout, "checker_rf_pair", tmp_path, CASES)["guard_ring"]
    assert passed is passes
    assert found.startswith(text), found


# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------

def test_the_drawn_cells_hold_every_invariant(tmp_path):
    library = cells.library()
    limit = checker.limits("spec/invariants.toml")
    lines = []
    for cell in library:
        cells.write_gds(cell, tmp_path / f"{cell}.gds")
        lines += checker.check_cell(cell, tmp_path, limit)
    assert [(cell, name) for cell, name, _, _ in lines] == [(cell, name) for cell in library for name in INVARIANTS]
    assert [f"{cell} {name}: {text}" for cell, name, passed, text in lines if passed is not True] == []


# ------------------------------------------------------------------
# Layouts that cannot be evaluated
# ------------------------------------------------------------------

def test_a_missing_layout_fails(tmp_path):
    lines = checker.check_cell("small_pair", tmp_path, LIMITS)
    assert [(name, passed) for _, name, passed, _ in lines] == [(name, False) for name in INVARIANTS]
    assert all("layout is missing" in text for _, _, _, text in lines)


def _garbage(path):
    path.write_bytes(bytes(range(256)) * 4)


def _empty(path):
    path.write_bytes(b"")


def _truncated(path):
    layout, _ = cells.draw("small_pair")
    drawing.write_gds(layout, path)
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])


@pytest.mark.parametrize("spoil", [_garbage, _empty, _truncated], ids=["garbage", "empty", "truncated"])
def test_an_unreadable_layout_fails(spoil, tmp_path):
    spoil(tmp_path / "small_pair.gds")
    lines = checker.check_cell("small_pair", tmp_path, LIMITS)
    assert [(name, passed) for _, name, passed, _ in lines] == [(name, False) for name in INVARIANTS]
    assert all("unreadable layout" in text for _, _, _, text in lines)


def test_a_layout_without_the_cell_fails(tmp_path):
    layout, top = cells.draw("small_pair")
    top.name = "other"
    lines = _check(layout, "small_pair", tmp_path)
    assert all(not passed and "no cell named small_pair" in text for passed, text in lines.values())


def test_a_cell_with_no_device_fails(tmp_path):
    layout, _ = cells.draw("small_pair")
    layout.clear_layer(layer_index(layout, "poly"))
    lines = _check(layout, "small_pair", tmp_path)
    assert all(not passed and "no device found in small_pair" in text for passed, text in lines.values())


@pytest.mark.parametrize("poly", [(-19.5, -0.2, -18.8, 1.2), (-20.2, -0.2, -18.8, 1.2)],
                         ids=["diffusion on one side", "diffusion on no side"])
def test_a_gate_without_diffusion_on_two_opposite_sides_fails(poly, tmp_path):
    layout, top = cells.draw("small_pair")
    drawing.rect(layout, top, "diff", -20.0, 0.0, -19.0, 1.0)
    drawing.rect(layout, top, "poly", *poly)
    lines = _check(layout, "small_pair", tmp_path)
    assert all(not passed and "no diffusion on two opposite sides" in text for passed, text in lines.values())


L_SHAPED = [(-19.5, -0.2, -19.35, 3.2), (-19.5, 1.0, -16.8, 1.15)]
RING = [(-19.5, 0.5, -17.5, 0.65), (-19.5, 2.35, -17.5, 2.5), (-19.5, 0.65, -19.35, 2.35), (-17.65, 0.65, -17.5, 2.35)]


@pytest.mark.parametrize("poly", [L_SHAPED, RING], ids=["L-shaped", "ring-shaped"])
def test_a_gate_that_is_no_rectangle_fails(poly, tmp_path):
    layout, top = cells.draw("small_pair")
    drawing.rect(layout, top, "diff", -20.0, 0.0, -17.0, 3.0)
    for box in poly:
        drawing.rect(layout, top, "poly", *box)
    lines = _check(layout, "small_pair", tmp_path)
    assert all(not passed and "is not a rectangle" in text for passed, text in lines.values())


# ------------------------------------------------------------------
# Parameter and invariants files that cannot be read
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell, message", [("nfet_no_params", "parameter file is missing"),
                                           ("nfet_garbled", "garbled parameter file"),
                                           ("array_unknown_group", "unknown device C"),
                                           ("checker_no_matched", "missing parameter matched"),
                                           ("checker_no_rf", "missing parameter rf")])
def test_a_bad_parameter_file_gives_one_error_line(cell, message, tmp_path):
    lines = checker.check_cell(cell, tmp_path, LIMITS, CASES)
    assert len(lines) == 1, lines
    name, invariant, passed, text = lines[0]
    assert (name, invariant, passed) == (cell, "parameters", False)
    assert text.startswith(f"error: {CASES / cell / 'params.py'}")
    assert message in text


def _invariants(folder, tolerance):
    path = folder / "invariants.toml"
    path.write_text(f"[centroid]\ntolerance_um = {tolerance}\n\n[gate_resistance]\nmax_ohm = 20.0\n")
    return path


def test_a_missing_invariants_file_fails(tmp_path):
    with pytest.raises(CheckError, match="invariants file is missing"):
        checker.limits(tmp_path / "invariants.toml")


@pytest.mark.parametrize("name", ["garbled.toml", "syntax.toml"])
def test_a_garbled_invariants_file_fails(name):
    with pytest.raises(CheckError, match="garbled invariants file"):
        checker.limits(CASES / "invariants" / name)


def test_an_invariants_file_of_garbage_bytes_fails(tmp_path):
    path = tmp_path / "invariants.toml"
    _garbage(path)
    with pytest.raises(CheckError, match="garbled invariants file"):
        checker.limits(path)


@pytest.mark.parametrize("tolerance", ["inf", "nan", "-1", "0", '"five nanometres"', "true"])
def test_a_tolerance_that_is_no_finite_positive_number_fails(tolerance, tmp_path):
    with pytest.raises(CheckError, match="must be a finite positive number"):
        checker.limits(_invariants(tmp_path, tolerance))


def test_a_tolerance_just_above_zero_is_taken(tmp_path):
    assert checker.limits(_invariants(tmp_path, "1e-6")) == {"centroid_um": 1e-6, "gate_ohm": 20.0}


def _locked(folder, old, new):
    """The locked invariants file with one line changed."""
    text = Path("spec/invariants.toml").read_text()
    assert old in text
    path = folder / "invariants.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_the_locked_invariants_file_is_taken():
    assert checker.limits("spec/invariants.toml") == {"centroid_um": 0.005, "gate_ohm": 20.0}


@pytest.mark.parametrize("old, new, message", [
    ("tolerance_um = 0.005", "tolerance_um = 0.005\ntolerance_nm = 5", "unknown key tolerance_nm in [centroid]"),
    ("max_ohm = 20.0", "max_ohm = 20.0\nmax_kohm = 0.02", "unknown key max_kohm in [gate_resistance]"),
    ("via4_ma_per_cut = 1.245", "via4_ma_per_cut = 1.245\nvia5_ma_per_cut = 1.0",
     "unknown key via5_ma_per_cut in [current_density]"),
    ("max_capacitance_mismatch_pct = 2.0", "max_capacitance_mismatch_ppm = 2.0",
     "unknown key max_capacitance_mismatch_ppm in [lo_routes]"),
    ("[lo_routes]", "[lo_route]", "unknown section [lo_route]"),
    ("[centroid]", "margin_um = 0.1\n[centroid]", "unknown key margin_um outside any section"),
    ("[centroid]\ntolerance_um = 0.005", "centroid = 0.005", "centroid must be a section, not 0.005"),
    ("[centroid]", "[centroid.inner]\n[centroid]", "unknown key inner in [centroid]"),
])
def test_an_unknown_key_or_section_fails(old, new, message, tmp_path):
    with pytest.raises(CheckError, match=re.escape(message)):
        checker.limits(_locked(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance_mismatch_pct = 2.0", 'max_capacitance_mismatch_pct = "two"',
     "lo_routes max_capacitance_mismatch_pct must be a finite positive number, not 'two'"),
    ("met1_ma_per_um = 1.40", "met1_ma_per_um = -1.40",
     "current_density met1_ma_per_um must be a finite positive number, not -1.4"),
    ("via_ma_per_cut  = 0.145", "via_ma_per_cut  = nan",
     "current_density via_ma_per_cut must be a finite positive number, not nan"),
])
def test_a_limit_that_the_checker_leaves_to_signoff_must_still_be_a_number(old, new, message, tmp_path):
    with pytest.raises(CheckError, match=re.escape(message)):
        checker.limits(_locked(tmp_path, old, new))


def test_a_missing_centroid_tolerance_fails(tmp_path):
    with pytest.raises(CheckError, match="gives no centroid tolerance_um"):
        checker.limits(_locked(tmp_path, "tolerance_um = 0.005", ""))


# Each limit that the checker reads, well past its bound, just past it, at it and just inside
@pytest.mark.parametrize("tolerance, taken", [("5", False), ("0.10001", False), ("0.1", True), ("0.09999", True)])
def test_a_centroid_tolerance_in_nanometres_fails(tolerance, taken, tmp_path):
    path = _invariants(tmp_path, tolerance)
    if taken:
        assert checker.limits(path)["centroid_um"] == float(tolerance)
    else:
        with pytest.raises(CheckError, match=f"centroid tolerance_um must be at most 0.1 um, not {tolerance}"):
            checker.limits(path)


@pytest.mark.parametrize("ohm, taken", [("20000.0", False), ("1000.01", False), ("1000.0", True),
                                        ("999.99", True)])
def test_a_gate_resistance_limit_in_milliohms_fails(ohm, taken, tmp_path):
    path = _gate_invariants(tmp_path, ohm)
    if taken:
        assert checker.limits(path)["gate_ohm"] == float(ohm)
    else:
        with pytest.raises(CheckError, match=f"gate_resistance max_ohm must be at most 1000 ohm, not {ohm}"):
            checker.limits(path)


def test_the_command_refuses_a_tolerance_in_nanometres(tmp_path, capsys):
    cells.write_gds("small_pair", tmp_path / "small_pair.gds")
    invariants = _locked(tmp_path, "tolerance_um = 0.005", "tolerance_um = 5")
    assert checker.main(["small_pair", "--gds", str(tmp_path), "--invariants", str(invariants)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"error: {invariants}: centroid tolerance_um must be at most 0.1 um, "
                                         f"not 5"]


def test_the_command_refuses_an_unknown_key(tmp_path, capsys):
    cells.write_gds("small_pair", tmp_path / "small_pair.gds")
    invariants = _locked(tmp_path, "tolerance_um = 0.005", "tolerance_um = 0.005\ntolerance_nm = 5")
    assert checker.main(["small_pair", "--gds", str(tmp_path), "--invariants", str(invariants)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"error: {invariants}: garbled invariants file: unknown key "
                                         f"tolerance_nm in [centroid]"]


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def test_the_command_fails_on_a_miss(tmp_path, capsys):
    assert checker.main(["small_pair", "--gds", str(tmp_path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert sum("FAIL" in line for line in out) == 4
    assert out[-1] == "checker: 0 of 4 invariants hold"


def test_the_command_refuses_an_infinite_tolerance_on_a_320_nm_offset(tmp_path, capsys):
    cells.write_gds("checker_offset", tmp_path / "checker_offset.gds", CASES)
    invariants = _invariants(tmp_path, "inf")
    arguments = ["checker_offset", "--root", str(CASES), "--gds", str(tmp_path), "--invariants", str(invariants)]
    assert checker.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"error: {invariants}: centroid tolerance_um must be a finite "
                                         f"positive number, not inf"]


def test_the_command_passes_with_a_tolerance_just_above_zero(tmp_path, capsys):
    cells.write_gds("small_pair", tmp_path / "small_pair.gds")
    invariants = _invariants(tmp_path, "1e-6")
    assert checker.main(["small_pair", "--gds", str(tmp_path), "--invariants", str(invariants)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "checker: 4 of 4 invariants hold"


@pytest.mark.parametrize("cell", ["checker_no_matched", "checker_no_rf"])
def test_the_command_gives_one_error_line_for_a_bad_parameter_file(cell, tmp_path, capsys):
    assert checker.main([cell, "--root", str(CASES), "--gds", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    errors = [line for line in (captured.out + captured.err).splitlines() if "error:" in line]
    assert len(errors) == 1, errors
    assert str(CASES / cell / "params.py") in errors[0]


def test_the_command_counts_a_bad_parameter_file_among_good_ones(tmp_path, capsys):
    root = tmp_path / "cells"
    for cell, source in (("small_pair", cells.CELLS), ("checker_no_rf", CASES), ("nfet_min", cells.CELLS)):
        shutil.copytree(source / cell, root / cell)
    for cell in ("small_pair", "nfet_min"):
        cells.write_gds(cell, tmp_path / f"{cell}.gds", root)
    arguments = ["small_pair", "checker_no_rf", "nfet_min", "--root", str(root), "--gds", str(tmp_path)]
    assert checker.main(arguments) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 4 + 1 + 4 + 1, out
    assert [line.split()[2] for line in out[:-1]] == ["pass"] * 4 + ["FAIL"] + ["pass"] * 4
    assert out[-1] == "checker: 8 of 12 invariants hold"


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def _saved(layout, cell, folder):
    path = folder / f"{cell}.gds"
    drawing.write_gds(layout, path)
    return path


def _lines(cell, folder, limit, root=cells.CELLS):
    """The cell's lines by invariant, which must be the three in order."""
    lines = checker.check_cell(cell, folder, limit, root)
    assert [name for _, name, _, _ in lines] == list(INVARIANTS), lines
    return {name: (passed, text) for _, name, passed, text in lines}


def _check(layout, cell, folder, root=cells.CELLS):
    _saved(layout, cell, folder)
    return _lines(cell, folder, LIMITS, root)


# ------------------------------------------------------------------
# Gate resistance
# ------------------------------------------------------------------

NETWORK = CASES / "network"
GATE_LIMITS = {"centroid_um": 0.005, "gate_ohm": 20.0}


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cells.write_gds("gate_pair", folder / "gate_pair.gds", NETWORK)
    return folder


def _extracted(case, folder):
    """A folder holding the case's netlist as gate_pair.spice."""
    extracted = folder / "extracted"
    extracted.mkdir()
    shutil.copy(NETWORK / "gate_pair" / f"{case}.spice", extracted / "gate_pair.spice")
    return extracted


def _pair(case, gds, folder):
    lines = checker.check_cell("gate_pair", gds, GATE_LIMITS, NETWORK, _extracted(case, folder))
    assert [name for _, name, _, _ in lines] == list(INVARIANTS), lines
    return {name: (passed, text) for _, name, passed, text in lines}


@pytest.mark.parametrize("case, passes, text", [
    ("a_above",       False, "worst A 20.01 ohm (B 15.00 ohm, limit 20.00 ohm)"),
    ("a_below",       True,  "worst A 19.99 ohm (B 15.00 ohm, limit 20.00 ohm)"),
    ("b_above",       False, "worst B 20.01 ohm (A 15.00 ohm, limit 20.00 ohm)"),
    ("b_below",       True,  "worst B 19.99 ohm (A 15.00 ohm, limit 20.00 ohm)"),
    ("at_limit",      True,  "worst A 20.00 ohm (B 15.00 ohm, limit 20.00 ohm)"),
    ("port_terminal", True,  "worst A 19.99 ohm (B 0.00 ohm, limit 20.00 ohm)"),
])
def test_gate_resistance_against_the_limit(case, passes, text, pair_gds, tmp_path):
    lines = _pair(case, pair_gds, tmp_path)
    assert lines["gate_resistance"] == (passes, text)
    assert all(passed for name, (passed, _) in lines.items() if name != "gate_resistance")


@pytest.mark.parametrize("letters", [["A", "B"], ["B", "A"]], ids=["A first", "B first"])
@pytest.mark.parametrize("case, text", [("a_above", "worst A 20.01 ohm (B 15.00 ohm, limit 20.00 ohm)"),
                                        ("b_above", "worst B 20.01 ohm (A 15.00 ohm, limit 20.00 ohm)")])
def test_gate_resistance_names_the_worse_device_in_either_order(letters, case, text):
    found = Declared({"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}, [], [], "vss", True, letters)
    passed, found_text = checker.check_gate_resistance(found, NETWORK / "gate_pair" / f"{case}.spice",
                                                       "gate_pair", 20.0)
    assert (passed, found_text) == (False, text)


def test_gate_resistance_figures_by_device():
    found = Declared({"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}, [], [], "vss", True, ["B", "A"])
    figures = checker.gate_resistances(found, NETWORK / "gate_pair" / "b_below.spice", "gate_pair")
    assert figures == [("B", pytest.approx(19.99, rel=1e-9)), ("A", pytest.approx(15.0, rel=1e-9))]


@pytest.mark.parametrize("case, message", [
    ("unreached",   "1 of 2 terminals on ga are not connected to ga, the first ga__t1"),
    ("garbled",     "cannot read resistor line: Rw4 gb__n0 gb__t0"),
    ("other_cell",  "no subcircuit gate_pair"),
    ("no_gate",     "no gate terminal on gb between db and s"),
    ("no_resistor", "net gb has no resistor"),
    ("shorted",     "resistor Rw6 joins"),
])
def test_a_gate_network_that_cannot_be_evaluated_fails(case, message, pair_gds, tmp_path):
    passed, text = _pair(case, pair_gds, tmp_path)["gate_resistance"]
    assert passed is False
    assert text.startswith("cannot be evaluated: ") and message in text, text


def test_a_missing_extracted_netlist_fails(pair_gds, tmp_path):
    lines = checker.check_cell("gate_pair", pair_gds, GATE_LIMITS, NETWORK, tmp_path)
    passed, text = {name: (passed, text) for _, name, passed, text in lines}["gate_resistance"]
    assert passed is False
    assert text == f"cannot be evaluated: {tmp_path / 'gate_pair.spice'}: extracted netlist is missing"


@pytest.mark.parametrize("cell", ["small_pair", "nfet_min"])
def test_a_cell_that_declares_no_device_needs_no_netlist(cell, tmp_path):
    cells.write_gds(cell, tmp_path / f"{cell}.gds")
    lines = checker.check_cell(cell, tmp_path, GATE_LIMITS, extracted=tmp_path / "nothing")
    assert lines[-1] == (cell, "gate_resistance", True, "no device declared")


@pytest.mark.parametrize("limit_ohm", [None, math.inf, math.nan, -1.0, 0.0])
def test_check_gate_resistance_refuses_a_limit_that_is_no_finite_positive_number(limit_ohm, tmp_path):
    found = Declared(PAIR, [], [], "vss", True, ["A"])
    with pytest.raises(CheckError, match="finite positive number"):
        checker.check_gate_resistance(found, tmp_path / "gate_pair.spice", "gate_pair", limit_ohm)


def _gate_invariants(folder, ohm):
    path = folder / "invariants.toml"
    path.write_text(f"[centroid]\ntolerance_um = 0.005\n\n[gate_resistance]\nmax_ohm = {ohm}\n")
    return path


def test_the_locked_gate_resistance_limit_is_read():
    assert checker.limits("spec/invariants.toml")["gate_ohm"] == 20.0


def test_an_invariants_file_without_a_gate_resistance_limit_fails(tmp_path):
    path = tmp_path / "invariants.toml"
    path.write_text("[centroid]\ntolerance_um = 0.005\n\n[gate_resistance]\n")
    with pytest.raises(CheckError, match="gives no gate_resistance max_ohm"):
        checker.limits(path)


@pytest.mark.parametrize("ohm", ["inf", "nan", "-1", "0", '"twenty ohm"', "true"])
def test_a_gate_resistance_limit_that_is_no_finite_positive_number_fails(ohm, tmp_path):
    with pytest.raises(CheckError, match="max_ohm must be a finite positive number"):
        checker.limits(_gate_invariants(tmp_path, ohm))


def test_a_gate_resistance_limit_just_above_zero_is_taken(tmp_path):
    assert checker.limits(_gate_invariants(tmp_path, "1e-6")) == {"centroid_um": 0.005, "gate_ohm": 1e-6}


@pytest.mark.parametrize("case, code, line", [
    ("a_below", 0, "gate_pair        gate_resistance pass  worst A 19.99 ohm (B 15.00 ohm, limit 20.00 ohm)"),
    ("a_above", 1, "gate_pair        gate_resistance FAIL  worst A 20.01 ohm (B 15.00 ohm, limit 20.00 ohm)"),
])
def test_the_command_reads_the_extracted_folder(case, code, line, pair_gds, tmp_path, capsys):
    arguments = ["gate_pair", "--root", str(NETWORK), "--gds", str(pair_gds),
                 "--extracted", str(_extracted(case, tmp_path))]
    assert checker.main(arguments) == code
    out = capsys.readouterr().out.splitlines()
    assert out[3] == line
    assert out[-1] == f"checker: {4 - code} of 4 invariants hold"


def test_the_command_fails_on_a_missing_extracted_netlist(pair_gds, tmp_path, capsys):
    arguments = ["gate_pair", "--root", str(NETWORK), "--gds", str(pair_gds), "--extracted", str(tmp_path)]
    assert checker.main(arguments) == 1
    out = capsys.readouterr().out.splitlines()
    assert "gate_resistance FAIL  cannot be evaluated" in out[3]
    assert out[-1] == "checker: 3 of 4 invariants hold"
