# ==================================================================
# test_passives.py  Extracted arrays against the model, by hand
# ==================================================================
import math

import pytest

from pangem import design, passives
from pangem.study import StudyError

# Degeneration unit, 5.73 x 0.51 um, weff = 5.729 um
#   345.8312 / 5.8848 + 325 x 0.757 / 5.729 = 58.767 + 42.944 = 101.711 ohm
#   a side of ten in parallel 10.171 ohm, the chain of three 305.13 ohm
# Coupling unit, 60 x 30 um: 2.00 fF x 60.15 x 30.15 = 3.6270 pF, two of them 7.2541 pF

def test_the_hand_figures_of_the_degeneration_and_coupling():
    assert design.res_high_po(5.73, 0.51) == pytest.approx(101.711, rel=2e-5)
    assert passives.hand("side_a_ohm") == pytest.approx(10.1711, rel=2e-5)
    assert passives.hand("chain_ohm") == pytest.approx(305.133, rel=2e-5)
    assert design.mim_plate(60.0, 30.0) * 1e12 == pytest.approx(3.6270, rel=1e-4)
    assert passives.hand("couple_pf") == pytest.approx(7.2541, rel=1e-4)


def test_a_square_plate_reads_as_the_square_formula():
    assert design.mim_plate(20.0, 20.0) == pytest.approx(design.mim(20.0))


def test_an_unknown_figure_has_no_hand_figure():
    with pytest.raises(StudyError, match="no hand figure"):
        passives.hand("spare_ohm")


def _figures(scale=None, name=None):
    figures = {figure: passives.hand(figure) for figure, *_ in passives.RESISTORS + passives.CAPACITORS}
    # the chain at exactly 30 times a side
    figures["chain_ohm"] = passives.RATIO * figures["side_a_ohm"]
    if name:
        figures[name] *= scale
    return figures


def _row(rows, name):
    return next(row for row in rows if row[0] == name)


def test_figures_at_the_model_all_pass():
    rows = passives.compare(_figures())
    assert all(row[6] for row in rows)
    assert [row[0] for row in rows][-1] == "chain_over_side"


@pytest.mark.parametrize("scale, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_a_figure_just_inside_and_past_five_percent(scale, passes):
    assert _row(passives.compare(_figures(scale, "load_ohm")), "load_ohm")[6] is passes
    assert _row(passives.compare(_figures(scale, "couple_pf")), "couple_pf")[6] is passes


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_the_chain_just_inside_and_past_one_percent_of_thirty_sides(scale, passes):
    figures = _figures(scale, "chain_ohm")
    chain = _row(passives.compare(figures), "chain_over_side")
    assert chain[6] is passes
    assert chain[3] == pytest.approx(30 * figures["side_a_ohm"])


def test_a_swapped_side_and_chain_fail():
    figures = _figures()
    figures["side_a_ohm"], figures["chain_ohm"] = figures["chain_ohm"], figures["side_a_ohm"]
    rows = passives.compare(figures)
    assert not _row(rows, "side_a_ohm")[6] and not _row(rows, "chain_ohm")[6]
    assert not _row(rows, "chain_over_side")[6]


def test_a_missing_figure_fails():
    figures = _figures()
    del figures["decouple_pf"]
    with pytest.raises(StudyError, match="no decouple_pf"):
        passives.compare(figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, -581.0, 0.0, "581", True])
def test_a_garbled_figure_fails(value):
    figures = _figures()
    figures["load_ohm"] = value
    with pytest.raises(StudyError, match="no positive number"):
        passives.compare(figures)


def test_the_table_names_each_figure_and_its_result():
    figures = _figures(1.06, "sense_ohm")
    text = passives.table(passives.compare(figures), "abc1234")
    assert "commit abc1234" in text
    assert "| sense_ohm | sense_pair |" in text and "+6.00% | 5% | MISSED |" in text
    assert text.count("| met |") == len(passives.RESISTORS) + len(passives.CAPACITORS)
