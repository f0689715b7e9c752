# ==================================================================
# test_array.py  Matched arrays against hand calculation
# ==================================================================
import pytest

from pangem import cells, checker
from pangem.params import ParameterError

from conftest import CASES
from test_checker import _saved

# fingers x width x length of each device, worked by hand
EXPECTED = [
    ("gm_pair",     {"A": 60 * 5.1 * 0.3, "B": 60 * 5.1 * 0.3}),
    ("lo_quad",     {letter: 16 * 5.0 * 0.15 for letter in "ABCD"}),
    ("bias_mirror", {"A": 2 * 1.0 * 0.3, "B": 60 * 1.0 * 0.3}),
    ("small_pair",  {"A": 4 * 1.0 * 0.15, "B": 4 * 1.0 * 0.15}),
]


@pytest.mark.parametrize("cell, areas", EXPECTED)
def test_drawn_gate_area_of_each_device(cell, areas, tmp_path):
    built, _ = cells.primitive(cell)
    layout, _ = cells.draw(cell)
    channels = checker.extract(_saved(layout, cell, tmp_path), cell, built.bulk)
    for letter, area in areas.items():
        drawn = sum(c.area for c in checker.members_of(channels, built.devices, {letter}))
        assert drawn == pytest.approx(area, abs=1e-6)
        assert built.gate_area(letter) == pytest.approx(area)


def test_the_mirror_ratio_is_thirty_units():
    built, _ = cells.primitive("bias_mirror")
    assert built.units("B") == 30 * built.units("A")


def test_the_transconductor_has_at_least_sixty_square_microns_a_side():
    built, _ = cells.primitive("gm_pair")
    assert min(built.gate_area("A"), built.gate_area("B")) >= 60.0 - 1e-9


@pytest.mark.parametrize("cell, message", [
    ("array_shared_strip", "units A and B share a strip but not a source net"),
    ("array_odd_unit", "unit_fingers must be an even number"),
    ("array_diode", "net g is both a gate and a source or drain"),
])
def test_bad_arrays_fail_clearly(cell, message):
    with pytest.raises(ParameterError, match=message):
        cells.draw(cell, CASES)
