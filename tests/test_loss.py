# ==================================================================
# test_loss.py  The extracted mixer's gain loss by cause
# ==================================================================
from pathlib import Path

import pytest

from pangem.study import StudyError, loss
from pangem.study.common import Outcome

CASES = Path("tests/cases/study/loss")
MIXER = (CASES / "mixer.spice").read_text()
SCHEMATIC = (CASES / "schematic.spice").read_text()


def test_the_paths_of_one_side_against_a_hand_calculation():
    found, netlist = loss.devices(MIXER), loss.resistors(MIXER)
    # the cap's end, 10 ohm, then two 20 ohm branches to the gates tied: 10 + 20 / 2
    gate = loss.between_terminals(netlist, loss.terminals(found, "g1", "capacitor"),
                                  loss.terminals(found, "g1", "nfet", "gate"))
    assert gate == pytest.approx(20.0)
    # both sources tied, two 2 ohm branches to the unit: 1 ohm
    source = loss.between_terminals(netlist, loss.terminals(found, "s1", "nfet", gate="g1"),
                                    loss.terminals(found, "s1", "resistor"))
    assert source == pytest.approx(1.0)
    # the pair's drains to the switch's source: 4 ohm in parallel with 4 ohm
    drain = loss.between_terminals(netlist, loss.terminals(found, "x1", "nfet", gate="g1"),
                                   ["x1__3"])
    assert drain == pytest.approx(2.0)
    # the load's end to the switch's drain, and the unit's vss end to the pin
    assert loss.between_terminals(netlist, loss.terminals(found, "if_p", "resistor"),
                                  loss.terminals(found, "if_p", "nfet")) == pytest.approx(6.0)
    assert loss.degeneration_returns(found) == ["vss__2"]
    assert loss.between_terminals(netlist, loss.degeneration_returns(found), ["vss"]) == pytest.approx(0.5)


def test_a_path_across_two_nets_or_without_an_end_fails():
    netlist = loss.resistors(MIXER)
    with pytest.raises(StudyError, match="lie on g1, s1"):
        loss.between_terminals(netlist, ["g1__3"], ["s1__3"])
    with pytest.raises(StudyError, match="terminals at both ends, not 0 and 1"):
        loss.between_terminals(netlist, [], ["s1__3"])


def test_a_garbled_resistor_or_device_fails():
    with pytest.raises(StudyError, match="cannot read resistor line"):
        loss.resistors(MIXER.replace("R8 vss__2 vss 0.5", "R8 vss__2 vss"))
    with pytest.raises(StudyError, match="device line 3 is garbled"):
        loss.devices(MIXER.replace("X0 x1__1 g1__1 s1__1 vss__1 sky130_fd_pr__nfet_01v8", "X0 w=8.5"))
    with pytest.raises(StudyError, match="no subcircuit mixer"):
        loss.resistors(MIXER.replace(".subckt mixer", ".subckt other"))


VALUES = {"if_p": 5e-14, "if_n": 6e-14, "gate1": 26.0, "gate2": 25.0, "source1": 1.75, "source2": 1.65,
          "return": 0.5, "drain1": 3.6, "drain2": 3.65, "load1": 5.6, "load2": 5.0}


def test_each_parasitic_goes_into_the_schematic_at_its_place():
    gate = loss.variant(SCHEMATIC, ["gate"], VALUES)
    assert "XM1 x1 g1_gate1 s1 vss" in gate and "Rgate1 g1_gate1 g1 26" in gate and "Rgate2 g2_gate2 g2 25" in gate
    returned = loss.variant(SCHEMATIC, ["return"], VALUES)
    assert "XRS1 vss_return s1 vss" in returned and "XRSR3 vss_return srb vss" in returned
    assert "Rreturn vss_return vss 0.5" in returned
    load = loss.variant(SCHEMATIC, ["load"], VALUES)
    assert "XRL2 if_n_load2 vdd vss" in load and "Rload2 if_n_load2 if_n 5" in load
    every = loss.variant(SCHEMATIC, list(loss.PARASITICS), VALUES)
    assert every.index("Cwif_n if_n vss 6e-14") < every.index(".ends")
    # the continuation lines stay where they were
    assert "+ pd=316.08" in every


def test_an_instance_the_schematic_lacks_fails():
    with pytest.raises(StudyError, match="no instance XM1"):
        loss.variant(SCHEMATIC.replace("XM1 ", "XM9 "), ["gate"], VALUES)
    with pytest.raises(StudyError, match="has no node 5"):
        loss.rewire(SCHEMATIC, "XRL1", 5, "n")


def _outcomes(gains):
    jobs = loss.loss_jobs()
    return {job: Outcome(job, figures={"gain_db": gains[name]}) if name in gains else
            Outcome(job, error="not run here") for name, job in jobs.items()}, jobs


def _gains(extracted):
    # each parasitic costs 0.05 dB, so they sum to -0.30 dB
    return {"schematic": 13.0, "all": 12.7, "extracted": extracted} | {name: 12.95 for name in loss.PARASITICS}


@pytest.mark.parametrize("extracted, fails", [(12.401, False), (12.399, True), (12.999, False), (13.001, True)])
def test_the_loss_just_either_side_of_its_bound(extracted, fails):
    outcomes, jobs = _outcomes(_gains(extracted))
    _, failures = loss.loss_table(outcomes, jobs, VALUES)
    assert any("beyond 0.3 dB" in failure for failure in failures) is fails


def test_a_variant_that_did_not_run_fails_and_no_sum_is_claimed():
    gains = _gains(12.5)
    del gains["gate"]
    outcomes, jobs = _outcomes(gains)
    lines, failures = loss.loss_table(outcomes, jobs, VALUES)
    assert any(failure.startswith("gate: ") for failure in failures)
    assert not any("sum to" in line for line in lines)


def test_the_return_by_hand_against_a_calculation():
    # spine 0.047 * 48 / (12 * 4) = 0.047; strap 0.047 * 30 / 6 = 0.235
    assert loss.return_by_hand(48.0, 4.0, 30.0, 6.0) == pytest.approx(0.282)
    # a longer strap costs more
    assert loss.return_by_hand(48.0, 4.0, 40.0, 6.0) > loss.return_by_hand(48.0, 4.0, 30.0, 6.0)
    with pytest.raises(StudyError, match="strap width of 0"):
        loss.return_by_hand(48.0, 4.0, 30.0, 0.0)


@pytest.mark.parametrize("extracted, fails", [(0.149, False), (0.151, True), (0.0668, False), (0.0666, True)])
def test_the_return_just_either_side_of_its_factor(extracted, fails):
    _, failure = loss.return_check(0.1, extracted)
    assert (failure is not None) is fails


def test_the_drawn_return_is_read_from_the_layout():
    length, width, strap, strap_width = loss.drawn_return()
    assert length > 40 and width == pytest.approx(4.0) and 30 < strap < 60 and strap_width == pytest.approx(6.0)


def test_every_loss_run_has_its_own_folder():
    folders = [job.folder for job in loss.loss_jobs().values()]
    assert len(set(folders)) == len(folders)


@pytest.mark.parametrize("extracted, fails", [(1.5 * 0.9799, True), (1.5 * 0.9801, False), (1.5 * 1.0199, False),
                                              (1.5 * 1.0201, True)])
def test_a_side_current_just_either_side_of_its_bound(extracted, fails):
    # only the first side moves, against 2% of 1.5 mA
    lines, failures = loss.side_table((1.5e-3, 1.5e-3), (extracted * 1e-3, 1.5e-3))
    assert bool(failures) is fails
    assert len(lines) == 4


def test_the_side_that_moves_is_the_one_named_in_either_order():
    _, failures = loss.side_table((1.5e-3, 1.5e-3), (1.4e-3, 1.5e-3))
    assert len(failures) == 1 and "if_p, M1" in failures[0]
    _, failures = loss.side_table((1.5e-3, 1.5e-3), (1.5e-3, 1.4e-3))
    assert len(failures) == 1 and "if_n, M2" in failures[0]


def test_a_side_current_from_a_record_by_hand(tmp_path):
    # if_p at 0.9 V and if_n at 1.2 V through 600 ohm from 1.8 V: 1.5 and 1.0 mA
    period = 1 / 45e6
    times = [index * period / 100 for index in range(301)]
    rows = [f"{time:.6e} 0.9 {time:.6e} 1.2 {time:.6e} 0.0 {time:.6e} -0.003" for time in times]
    (tmp_path / "conversion.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "stop.txt").write_text(f"{period / 100:.6e} {times[-1]:.6e}\n")
    first, second = loss.side_currents(tmp_path, 1.8, (600.0, 600.0))
    assert first == pytest.approx(1.5e-3) and second == pytest.approx(1.0e-3)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(StudyError):
        loss.side_currents(tmp_path, 1.8, (600.0, 600.0))


@pytest.mark.parametrize("supply, fails", [(3.05 / 1.0099, False), (3.05 / 1.0101, True), (3.05 / 0.9901, False),
                                           (3.05 / 0.9899, True)])
def test_the_sides_against_the_supply_just_either_side_of_its_bound(supply, fails):
    # 1.5 + 1.5 mA of sides and the mixer's 50 uA of bias: 3.05 mA
    _, failure = loss.supply_check("schematic", (1.5e-3, 1.5e-3), {"supply_ma": supply})
    assert (failure is not None) is fails


def test_the_supply_check_without_the_supply_figure_fails():
    with pytest.raises(StudyError, match="no bias current or supply current"):
        loss.supply_check("schematic", (1.5e-3, 1.5e-3), {"gain_db": 12.0})


def _static(figures):
    jobs = loss.static_jobs()
    return {job: Outcome(job, figures=figures[name]) if name in figures else Outcome(job, error="not run here")
            for name, job in jobs.items()}, jobs


def test_the_noise_and_bandwidth_of_each_parasitic_against_the_schematic():
    figures = {"schematic": {"noise_nv": 2.5, "bw_mhz": 250.0}, "extracted": {"noise_nv": 2.8, "bw_mhz": 236.0},
               "all": {"noise_nv": 2.75, "bw_mhz": 238.0}}
    figures |= {name: {"noise_nv": 2.55, "bw_mhz": 248.0} for name in loss.PARASITICS}
    outcomes, jobs = _static(figures)
    lines, failures = loss.static_table(outcomes, jobs)
    assert failures == []
    assert any("+0.0500 | 248.00 | -2.00 |" in line for line in lines)
    # six parasitics of +0.05 nV/rtHz and -2 MHz each
    assert any("sum to +0.3000 nV/rtHz and -12.00 MHz against the extraction's +0.3000 nV/rtHz and -14.00 MHz"
               in line for line in lines)


def test_a_static_run_that_failed_is_listed_and_no_sum_is_claimed():
    outcomes, jobs = _static({"schematic": {"noise_nv": 2.5, "bw_mhz": 250.0}})
    lines, failures = loss.static_table(outcomes, jobs)
    assert any(failure.startswith("extracted: ") for failure in failures)
    assert not any("sum to" in line for line in lines)


def test_every_static_run_has_its_own_folder_apart_from_the_conversion_runs():
    folders = [job.folder for job in list(loss.loss_jobs().values()) + list(loss.static_jobs().values())]
    assert len(set(folders)) == len(folders)
