# ==================================================================
# test_leak.py  The drawn mixer's LO leak study
# ==================================================================
import math
from pathlib import Path

import pytest

from pangem.study import StudyError, leak
from pangem.study.common import Outcome

CASES = Path("tests/cases/study/leak")
MIXER = (CASES / "mixer.spice").read_text()


def test_capacitance_sums_each_nets_pieces_and_leaves_a_net_to_itself_out():
    pairs = leak.capacitance(MIXER)
    assert pairs[("if_p", "lo_p")] == pytest.approx(2.0e-15)
    assert pairs[("if_n", "lo_n")] == pytest.approx(3.0e-15)
    assert pairs[("if_p", "lo_n")] == pytest.approx(0.5e-15)
    assert ("lo_p", "lo_p") not in pairs
    assert leak.between(pairs, "vss", "lo_p") == pytest.approx(8.0e-15)


@pytest.mark.parametrize("case, reason", [("garbled", "line 3 is garbled"), ("negative", "no capacitance")])
def test_a_garbled_capacitor_fails(case, reason):
    with pytest.raises(StudyError, match=reason):
        leak.capacitance((CASES / f"{case}.spice").read_text())


def test_the_imbalance_is_the_direct_pairs_less_the_crossed_ones():
    # 2.0 + 3.0 - 1.5 - 0.5
    assert leak.imbalance(leak.capacitance(MIXER)) == pytest.approx(3.0e-15)


def test_swapping_the_lo_lines_turns_the_imbalance_round():
    swapped = MIXER.replace("lo_p", "lo_q").replace("lo_n", "lo_p").replace("lo_q", "lo_n")
    assert leak.imbalance(leak.capacitance(swapped)) == pytest.approx(-3.0e-15)


def test_without_removes_only_the_capacitors_between_the_groups():
    text = leak.without(MIXER, leak.LO, leak.IF)
    pairs = leak.capacitance(text)
    assert leak.imbalance(pairs) == 0.0
    assert pairs[("if_p", "x1")] == pytest.approx(1.0e-15) and pairs[("lo_p", "vss")] == pytest.approx(8.0e-15)
    assert "C7 lo_p lo_p__1" in text


def test_without_any_coupling_keeps_the_capacitors_to_the_rails():
    pairs = leak.capacitance(leak.without(MIXER, None, None))
    assert pairs == {("lo_p", "vss"): pytest.approx(8.0e-15)}


def test_no_capacitors_keeps_the_devices_and_resistors():
    text = leak.no_capacitors(MIXER)
    assert leak.capacitance(text) == {}
    assert "R1 lo_n lo_n__1 4.0" in text and "X0 if_p lo_p x1 vss" in text


def test_a_capacitor_is_added_inside_the_mixer_only():
    text = leak.with_capacitor(MIXER, "lo_p", "if_p", 1.5e-15)
    assert text.index("Cleak lo_p if_p 1.5e-15") < text.index(".ends")
    with pytest.raises(StudyError, match="no subcircuit mixer"):
        leak.with_capacitor(MIXER.replace(".subckt mixer", ".subckt other"), "lo_p", "if_p", 1e-15)


def test_the_hand_leak_against_a_calculation():
    # omega = 2 pi 855 MHz = 5.3721e9; |Z| = 580 / hypot(1, 5.3721e9 * 580 * 1e-12) = 580 / 3.2728 = 177.22
    # 5.3721e9 * 2e-15 * 0.2 * 177.22 = 3.8081e-4 V
    assert leak.hand_leak(2e-15, 0.2, 580.0, 1e-12, 855e6) == pytest.approx(3.8081e-4, rel=1e-3)
    assert leak.hand_leak(-2e-15, 0.2, 580.0, 1e-12, 855e6) == pytest.approx(3.8081e-4, rel=1e-3)
    # a larger load capacitance lowers the leak
    assert leak.hand_leak(2e-15, 0.2, 580.0, 2e-12, 855e6) < leak.hand_leak(2e-15, 0.2, 580.0, 1e-12, 855e6)


@pytest.mark.parametrize("load, capacitance, frequency", [(0.0, 1e-12, 855e6), (580.0, -1e-12, 855e6),
                                                          (580.0, 1e-12, 0.0)])
def test_a_load_without_impedance_fails(load, capacitance, frequency):
    with pytest.raises(StudyError, match="has no impedance"):
        leak.hand_leak(2e-15, 0.2, load, capacitance, frequency)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted mixer"):
        leak.read(tmp_path / "absent.spice", "extracted mixer")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(StudyError, match="holds no subcircuit"):
        leak.read(tmp_path / "empty.spice", "extracted mixer")


VALUES = {"vlo": 0.2, "load_width": 1.41, "load_length": 1.3, "flo": 855e6}


def _outcomes(figures):
    jobs = leak.leak_jobs()
    return {job: Outcome(job, figures=figures[name]) if name in figures else Outcome(job, error="not run here")
            for name, job in jobs.items()}, jobs


def _hand(delta=2e-15):
    from pangem import design
    return leak.hand_leak(delta, 0.2, design.res_high_po(1.41, 1.3), leak.BENCH_LOAD, 855e6) * 1e3


@pytest.mark.parametrize("isolation, fails", [(55.01, False), (54.99, True)])
def test_the_unmismatched_isolation_just_either_side_of_the_target(isolation, fails):
    hand = _hand()
    outcomes, jobs = _outcomes({"extracted": {"lo_if_db": isolation, "leak_mv": 0.7},
                                "schematic_delta": {"lo_if_db": 60.0, "leak_mv": hand}})
    _, failures = leak.leak_table(outcomes, jobs, 2e-15, VALUES)
    assert any("below the 55 dB asked" in failure for failure in failures) is fails


@pytest.mark.parametrize("ratio, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_the_hand_leak_just_either_side_of_its_factor(ratio, fails):
    hand = _hand()
    outcomes, jobs = _outcomes({"extracted": {"lo_if_db": 60.0, "leak_mv": 0.3},
                                "schematic_delta": {"lo_if_db": 60.0, "leak_mv": hand / ratio}})
    lines, failures = leak.leak_table(outcomes, jobs, 2e-15, VALUES)
    assert any("times its simulation" in failure for failure in failures) is fails


def test_a_variant_that_did_not_run_is_listed_and_fails():
    outcomes, jobs = _outcomes({"extracted": {"lo_if_db": 60.0, "leak_mv": 0.3}})
    lines, failures = leak.leak_table(outcomes, jobs, 2e-15, VALUES)
    assert any(failure.startswith("no_lo_if: ") for failure in failures)
    assert "| without the capacitors between the LO and IF nets | not run | |" in lines


def test_a_variant_without_its_figure_fails():
    outcomes, jobs = _outcomes({"extracted": {"leak_mv": 0.3}})
    _, failures = leak.leak_table(outcomes, jobs, 2e-15, VALUES)
    assert any("lo_if_db" in failure for failure in failures)


def test_every_leak_run_is_one_run_without_mismatch():
    for job in leak.leak_jobs().values():
        command = job.command()
        assert command[command.index("--samples") + 1] == "0" and job.bench == "isolation"


def test_the_gate_paths_of_lines_fed_from_opposite_ends():
    paths = leak.gate_paths((CASES / "gates.spice").read_text())
    assert paths["lo_p", "x1"] == pytest.approx(100.0) and paths["lo_p", "x2"] == pytest.approx(103.0)
    assert paths["lo_n", "x2"] == pytest.approx(100.0) and paths["lo_n", "x1"] == pytest.approx(102.0)
    lines = leak.gate_table(paths)
    assert "| lo_p | 100.000 | 103.000 | +3.000 |" in lines and "| lo_n | 102.000 | 100.000 | -2.000 |" in lines


def test_the_gate_paths_of_a_cell_of_another_name():
    text = (CASES / "gates.spice").read_text().replace(".subckt mixer", ".subckt lo_quad")
    assert leak.gate_paths(text, "lo_quad")["lo_p", "x2"] == pytest.approx(103.0)
    with pytest.raises(StudyError, match="no subcircuit mixer"):
        leak.gate_paths(text)


def test_the_capacitors_between_two_nets_with_their_nodes():
    found = leak.pair_capacitors(MIXER, "lo_p", "if_p")
    assert found == [("C0", "lo_p__1", "if_p", 2.0e-15)]
    assert leak.pair_capacitors(MIXER, "lo_p", "rf_p") == []


def test_every_leak_run_has_its_own_folder():
    folders = [job.folder for job in leak.leak_jobs().values()]
    assert len(set(folders)) == len(folders)
