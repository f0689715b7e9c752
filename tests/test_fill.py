# ==================================================================
# test_fill.py  Net-by-net fill-in study of the hybrid
# ==================================================================
from pathlib import Path

import pytest

from pangem.study import StudyError, fill

CASES = Path("tests/cases/study/fill")
CELLS = (CASES / "cells.spice").read_text()


def subcircuit(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)]


def test_shorting_vss_in_one_cell_merges_its_pieces_into_the_port():
    text, count = fill.short(CELLS, "vss", "pair_rc")
    assert count == 3
    pair = subcircuit(text, "pair_rc")
    assert "X0 a__1 g vss vss" in pair and "X1 b__1 g vss vss" in pair
    assert "* shorted R2 vss__1 vss__2 23000" in pair and "R0 a a__1 2.5" in pair
    # the other cell keeps its network
    assert "R0 vss vss__1 7.0" in subcircuit(text, "quad_rc")


def test_every_resistor_shorted_leaves_no_resistor():
    text, count = fill.short(CELLS)
    assert count == 7
    assert not [line for line in text.splitlines() if line.startswith("R")]
    assert ".subckt pair_rc a b vss" in text and "X0 a a vss vss" in subcircuit(text, "quad_rc")


def test_a_resistor_between_two_nets_is_never_shorted():
    text, count = fill.short(CELLS.replace("R4 b b__1 2.5", "R4 b a__1 2.5"))
    # kept, its a__1 end now the port a
    assert count == 6 and "R4 b a 2.5" in text


def test_a_garbled_resistor_line_fails():
    with pytest.raises(StudyError, match="garbled"):
        fill.short(CELLS.replace("R1 vss vss__1 0.4", "R1 vss"))


def test_the_nets_of_each_cell_in_order():
    assert fill.resistor_nets(CELLS, "pair_rc") == ["a", "vss", "b"]
    assert fill.resistor_nets(CELLS, "quad_rc") == ["vss", "a"]
    assert fill.resistor_nets(CELLS, "none_rc") == []


def test_the_statistics_of_a_run():
    found = fill.statistics((CASES / "rusage.txt").read_text())
    assert found == {"equations": 1251, "fill": 17005, "seconds": 1.80366}


@pytest.mark.parametrize("log", ["garbled.txt", None])
def test_a_garbled_or_missing_statistic_fails(log):
    text = (CASES / log).read_text() if log else ""
    with pytest.raises(StudyError, match="printed no fill|printed no equations"):
        fill.statistics(text)


def test_the_deck_prints_its_statistics_once():
    assert fill.rusage_deck("* t\n.control\ntran 1n 2n\n.endc\n.end\n").count("rusage all\n.endc") == 1
    with pytest.raises(StudyError, match="no single .endc"):
        fill.rusage_deck("* t\n.end\n")


def test_the_table_against_the_case_with_nothing_shorted():
    results = {"none": {"shorted": 0, "equations": 1251, "fill": 17005, "seconds": 1.8},
               "vss in gm_pair": {"shorted": 809, "equations": 1183, "fill": 9317, "seconds": 0.8},
               "ga in gm_pair": "ngspice failed (exit 1)"}
    lines, failures = fill.fill_table(results)
    # (9317 - 17005) / 17005 = -45.2%
    assert "| vss in gm_pair | 809 | 1183 | 9317 | -45.2% | 0.80 |" in lines
    assert "| ga in gm_pair | not run | | | | |" in lines and failures == ["ga in gm_pair: ngspice failed (exit 1)"]
    with pytest.raises(StudyError, match="nothing shorted did not run"):
        fill.fill_table({"vss in gm_pair": results["vss in gm_pair"]})


def test_the_cases_hold_each_net_of_each_cell():
    names = [case[0] for case in fill.cases(CELLS.replace("pair_rc", "gm_pair_rc").replace("quad_rc", "lo_quad_rc"))]
    assert names == ["none", "a in gm_pair", "vss in gm_pair", "b in gm_pair", "vss in lo_quad", "a in lo_quad",
                     "vss in both", "every resistor"]
