# ==================================================================
# test_bipolar.py  Extracted pnp arrays against the model, by hand
# ==================================================================
import math

import pytest

from pangem import bipolar, design
from pangem.study import StudyError

from conftest import CASES

FOLDER = CASES / "bipolar"

# Small unit at 27 C: n = 1.028 x (1 + 1.972e-6 x -3 - 8.8e-7 x 9) = 1.027986
# Large unit at 27 C: n = 1.0009 x (1 + 5.972e-6 x -3 - 3.0e-8 x 9) = 1.000882
# kT/q at 300.15 K = 25.8649 mV, ln 8 = 2.079442
#   small: 1.027986 x 25.8649 x 2.079442 = 55.290 mV
#   large: 1.000882 x 25.8649 x 2.079442 = 53.833 mV

def test_the_hand_figures_of_delta_vbe():
    assert design.emission(0.68) == pytest.approx(1.027986, abs=2e-6)
    assert design.emission(3.40) == pytest.approx(1.000882, abs=2e-6)
    assert design.thermal_voltage() * 1e3 == pytest.approx(25.8649, abs=1e-4)
    rows = bipolar.compare(_figures(), DRAWN)
    assert _row(rows, "small_delta_vbe_mv")[3] == pytest.approx(55.290, abs=1e-3)
    assert _row(rows, "large_delta_vbe_mv")[3] == pytest.approx(53.833, abs=1e-3)


def test_an_emitter_that_the_kit_does_not_model_has_no_emission():
    with pytest.raises(ValueError, match="no pnp_05v5 emitter of 1.0 um"):
        design.emission(1.0)


DRAWN = {"small": (0.68, 8.0), "large": (3.40, 8.0)}


def _figures(scale=None, name=None):
    figures = {"small_is_ratio": 8.0, "large_is_ratio": 8.0, "small_delta_vbe_mv": 55.290,
               "large_delta_vbe_mv": 53.833}
    if name:
        figures[name] *= scale
    return figures


def _row(rows, name):
    return next(row for row in rows if row[0] == name)


@pytest.mark.parametrize("scale, passes", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_a_delta_vbe_just_inside_and_past_three_percent(scale, passes):
    for name in ("small_delta_vbe_mv", "large_delta_vbe_mv"):
        assert _row(bipolar.compare(_figures(scale, name), DRAWN), name)[6] is passes


@pytest.mark.parametrize("scale, passes", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_a_ratio_just_inside_and_past_its_limit(scale, passes):
    assert _row(bipolar.compare(_figures(scale, "small_is_ratio"), DRAWN), "small_is_ratio")[6] is passes


def test_the_single_and_the_many_swapped_fail():
    figures = _figures()
    figures["small_is_ratio"] = 1 / 8
    with pytest.raises(StudyError, match="delta_vbe|ratio"):
        bipolar.compare({**figures, "small_delta_vbe_mv": -55.29}, DRAWN)
    assert not _row(bipolar.compare(figures, DRAWN), "small_is_ratio")[6]


def test_a_drawn_ratio_of_one_or_less_fails():
    with pytest.raises(StudyError, match="times the single's"):
        bipolar.compare(_figures(), {"small": (0.68, 1.0), "large": (3.40, 8.0)})


def test_a_missing_figure_fails():
    figures = _figures()
    del figures["large_is_ratio"]
    with pytest.raises(StudyError, match="large_is_ratio"):
        bipolar.compare(figures, DRAWN)


@pytest.mark.parametrize("value", [math.nan, math.inf, -8.0, 0.0, "8", True])
def test_a_garbled_figure_fails(value):
    figures = _figures()
    figures["small_is_ratio"] = value
    with pytest.raises(StudyError, match="no positive number"):
        bipolar.compare(figures, DRAWN)


# ------------------------------------------------------------------
# Emitters read from an extracted netlist
# ------------------------------------------------------------------

def test_the_emitters_of_an_extracted_octet():
    found = bipolar.emitters(FOLDER / "octet.spice", "pnp_octet")
    assert found["ea"] == pytest.approx((0.4624, 0.68))
    assert found["eb"] == pytest.approx((8 * 0.4624, 0.68))
    assert found["b"] == pytest.approx((0.4624, 0.68))
    assert found["eb"][0] / found["ea"][0] == pytest.approx(8.0)


@pytest.mark.parametrize("name, message", [
    ("mixed.spice", "emitters of eb differ in size"),
    ("garbled.spice", "unreadable pnp_05v5 line"),
    ("missing.spice", "extracted netlist is missing"),
])
def test_a_garbled_or_missing_netlist_fails(name, message):
    with pytest.raises(StudyError, match=message):
        bipolar.emitters(FOLDER / name, "pnp_octet")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(StudyError, match="no pnp_05v5 in pnp_octet_large"):
        bipolar.emitters(FOLDER / "octet.spice", "pnp_octet_large")


def test_a_group_with_no_emitter_fails(tmp_path):
    for prefix, cell, _, _ in bipolar.ARRAYS:
        (tmp_path / f"{cell}.spice").write_text((FOLDER / "nosingle.spice").read_text().replace("pnp_octet", cell))
    with pytest.raises(StudyError, match="no pnp_05v5 has its emitter on ea"):
        bipolar.drawn_ratios(tmp_path)


def test_the_drawn_ratios_of_both_arrays(tmp_path):
    for prefix, cell, _, _ in bipolar.ARRAYS:
        (tmp_path / f"{cell}.spice").write_text((FOLDER / "octet.spice").read_text().replace("pnp_octet", cell))
    assert bipolar.drawn_ratios(tmp_path) == {"small": pytest.approx((0.68, 8.0)), "large": pytest.approx((0.68, 8.0))}


def test_the_table_names_each_figure_and_its_result():
    text = bipolar.table(bipolar.compare(_figures(1.05, "large_delta_vbe_mv"), DRAWN), "abc1234")
    assert "commit abc1234" in text
    assert "| large_delta_vbe_mv | pnp_octet_large |" in text and "| MISSED |" in text
    assert text.count("| met |") == 3
