# ==================================================================
# test_study.py  Analytic gain, largest load and IF sign
# ==================================================================
import math
import subprocess

import numpy as np
import pytest

from pangem import analysis, study
from pangem.analysis import AnalysisError
from pangem.study import StudyError

STUDY = "tests/cases/study"


def test_analytic_gain_by_hand():
    # Gm = 22.9 mS / (1 + 22.9 mS x 10.1 ohm) = 18.60 mS
    # (2/pi) x 18.60 mS x 623 ohm x 0.9228 = 6.807
    assert study.analytic_gain_db(0.0229, 10.1, 623.0, 0.9228) == pytest.approx(16.66, abs=0.01)


def test_largest_load_by_hand():
    # 2 x (1.8 - 0.364 - 0.117) V / 3.125 mA
    assert study.largest_load(1.8, 0.364, 0.117, 3.125e-3) == pytest.approx(844.2, abs=0.1)


@pytest.mark.parametrize("fft, passes", [(13.0, True), (13.0 - 6.02, False), (13.0 + 6.02, False),
                                         (16.0 - 5.01, False), (16.0 + 0.51, False)])
def test_the_window_fails_a_gain_halved_or_doubled(fft, passes):
    assert study.in_window(fft, 16.0)[0] is passes


@pytest.mark.parametrize("zero, quarter, expected", [(10.0, 100.0, 1),    # normal
                                                     (10.0, -80.0, -1),   # RF and LO swapped
                                                     (170.0, -100.0, 1)])  # LO inverted, wrapped
def test_the_sign_of_the_if_offset(zero, quarter, expected):
    assert study.sign(zero, quarter) == expected


def test_a_missing_phase_fails():
    with pytest.raises(StudyError, match="missing"):
        study.sign(None, 90.0)


def test_an_undecided_step_fails():
    with pytest.raises(StudyError, match="neither"):
        study.sign(0.0, 45.0)


@pytest.mark.parametrize("step, expected", [(60.0, 1), (120.0, 1), (-60.0, -1), (-120.0, -1),
                                            (59.9, None), (120.1, None), (-59.9, None), (-120.1, None)])
def test_the_sign_just_inside_and_past_its_30_degree_tolerance(step, expected):
    if expected is None:
        with pytest.raises(StudyError, match="neither"):
            study.sign(20.0, 20.0 + step)
    else:
        assert study.sign(20.0, 20.0 + step) == expected


def test_bad_operating_points_fail():
    with pytest.raises(StudyError):
        study.analytic_gain_db(0.02, 10.0, 600.0, 0.0)
    with pytest.raises(StudyError):
        study.largest_load(1.8, 0.3, 0.1, 0.0)


# ------------------------------------------------------------------
# Lines from signoff sim
# ------------------------------------------------------------------

def test_a_line_of_signoff_sim_reads_back():
    text = ("analytic ss_hot_low_rchigh temp=125.0 vdd=1.62: supply=1.62, drop=1.061, load_current=0.0015739\n"
            "Not a sign-off. Schematic of mixer\n")
    assert study.parse("analytic", text) == {
        "ss_hot_low_rchigh temp=125.0 vdd=1.62": {"supply": 1.62, "drop": 1.061, "load_current": 0.0015739}}


@pytest.mark.parametrize("line", [
    "analytic tt supply=1.8, drop=0.9",           # no colon after the corner
    "analytic tt: supply=1.8, drop",              # a figure without its value
    "analytic tt: supply=1.8, drop=0.9V",         # a unit on the value
    "analytic tt: supply=1.8, drop=nan",          # not a number
    "analytic tt: supply=1.8; drop=0.9",          # wrong separator
    "analytic tt: supply=1.8, supply=1.9",        # a figure twice
])
def test_a_garbled_line_of_signoff_sim_fails(line):
    with pytest.raises(StudyError, match="garbled"):
        study.parse("analytic", line)


def test_a_corner_printed_twice_fails():
    with pytest.raises(StudyError, match="garbled"):
        study.parse("analytic", "analytic tt: supply=1.8\nanalytic tt: supply=1.8\n")


@pytest.mark.parametrize("code, stdout, says", [(1, "analytic tt: supply=1.8\n", "failed"),
                                                (0, "Not a sign-off.\n", "no figures"),
                                                (0, "analytic tt: supply=\n", "garbled")])
def test_a_failed_or_empty_run_of_signoff_sim_fails(monkeypatch, code, stdout, says):
    def run(command, **options):
        return subprocess.CompletedProcess(command, code, stdout, "")
    monkeypatch.setattr(study.subprocess, "run", run)
    with pytest.raises(StudyError, match=says):
        study.simulate("analytic", "tt")


# ------------------------------------------------------------------
# Corners and distinct points
# ------------------------------------------------------------------

def test_corners_are_read_over_the_included_files():
    corners = study.corner_table(f"{STUDY}/pvt.toml")
    assert corners == {
        "tt": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "typical", "cap": "typical"},
        "ss_rchigh": {"process": "ss", "vdd": 1.8, "temp": 27.0, "res": "high", "cap": "high"},
        "ss_hot_low_rchigh": {"process": "ss", "vdd": 1.62, "temp": 125.0, "res": "high", "cap": "high"},
    }


def test_a_point_repeated_under_another_name_counts_once():
    corners = study.corner_table(f"{STUDY}/pvt.toml")
    labels = ["tt temp=125.0 vdd=1.62", "ss_rchigh temp=125.0 vdd=1.62", "ss_hot_low_rchigh temp=125.0 vdd=1.62",
              "ss_hot_low_rchigh temp=27.0 vdd=1.62"]
    assert study.distinct_points(labels, corners) == 3
    # a corner's own temperature and supply stand where the label gives none
    assert study.distinct_points(["ss_hot_low_rchigh", "ss_rchigh temp=125 vdd=1.62"], corners) == 1


def test_the_full_corner_set_has_63_distinct_points():
    # Seven corners of mixer_pvt.limits.toml at three temperatures and three supplies. The
    # project's own ss_hot_low_rchigh repeats the nine points of ss_rchigh.
    corners = study.corner_table(study.FULL_CONFIG)
    labels = [f"{name} temp={temp:.1f} vdd={vdd}" for name in corners
              for temp in (-40, 27, 125) for vdd in (1.62, 1.8, 1.98)]
    assert len(labels) == 72
    assert study.distinct_points(labels, corners) == 63


@pytest.mark.parametrize("label, says", [("ff_cold temp=27.0 vdd=1.8", "names no corner"),
                                         ("tt temp=27.0 cload=1p", "neither"),
                                         ("tt temp=hot vdd=1.8", "neither")])
def test_a_point_that_cannot_be_placed_fails(label, says):
    with pytest.raises(StudyError, match=says):
        study.point(label, study.corner_table(f"{STUDY}/pvt.toml"))


@pytest.mark.parametrize("config, says", [("no_process.toml", "lacks a process"),
                                          ("twice.toml", "defined twice"),
                                          ("missing_include.toml", "absent.toml"),
                                          ("absent.toml", "absent.toml")])
def test_a_configuration_that_cannot_be_read_fails(config, says):
    with pytest.raises(StudyError, match=says):
        study.corner_table(f"{STUDY}/{config}")


# ------------------------------------------------------------------
# Tables on made-up figures
# ------------------------------------------------------------------

def simulator(found):
    """A stand-in for study.simulate that hands back figures by bench, the full set under "full"."""
    def simulate(bench, corner=None, config=study.CONFIG, at=()):
        figures = found[f"{bench} full" if at else bench]
        if isinstance(figures, str):
            figures = study.parse(bench, figures)
        return {name: values for name, values in figures.items() if corner in (None, name)}
    return simulate


def operating_point(load, rlmax):
    """Analytic bench figures that give RL and RLmax in ohm (VLmax = 1.75 - 0.25 - 0.125 = 1.375 V)."""
    return {"supply": 1.75, "tail": 0.25, "switch_vdsat": 0.125, "core_current": 2.75 / rlmax,
            "drop": load / 1024, "load_current": 1 / 1024, "gm": 0.0229, "degeneration": 10.1, "divider": 0.9228}


def analytic_found(ci=None, full=None, fft=13.26):
    ci = ci or {"tt": operating_point(623.0, 839.0), "ss_hot_low": operating_point(595.0, 704.0)}
    full = full or {"tt temp=27.0 vdd=1.8": operating_point(623.0, 839.0)}
    return {"conversion": {"tt": {"gain_db": fft}}, "analytic": ci, "analytic full": full}


def analytic_table(found):
    return study.analytic_table(simulator(found), f"{STUDY}/pvt.toml")


def test_made_up_figures_meet_every_bound():
    table, failures = analytic_table(analytic_found())
    assert failures == []
    # 16.66 dB as in test_analytic_gain_by_hand, and 16.66 + 20log10(595 / 623) = 16.26 dB
    assert table[2] == "| tt | 623 | 839 | yes | 16.66 | 13.26 | -3.40 | pass |"
    assert table[3] == "| ss_hot_low | 595 | 704 | yes | 16.26 | | | |"


@pytest.mark.parametrize("full", [False, True])
@pytest.mark.parametrize("load, passes", [(1023.9, True), (1024.0, False), (1024.1, False)])
def test_rl_just_below_at_and_past_rlmax(full, load, passes):
    point = operating_point(load, 1024.0)
    if full:
        found = analytic_found(full={"ss_rchigh temp=125.0 vdd=1.62": point})
    else:
        found = analytic_found(ci={"tt": operating_point(623.0, 839.0), "ss_hot_low": point})
    table, failures = analytic_table(found)
    assert (failures == []) is passes
    if not passes:
        assert "is not below RLmax 1024 ohm" in failures[0]


@pytest.mark.parametrize("gap, passes", [(-4.99, True), (-5.01, False), (0.49, True), (0.51, False)])
def test_the_fft_gain_just_inside_and_outside_its_window(gap, passes):
    analytic = study.analytic_gain_db(0.0229, 10.1, 623.0, 0.9228)
    table, failures = analytic_table(analytic_found(fft=analytic + gap))
    assert (failures == []) is passes
    assert ("| pass |" if passes else "| FAIL |") in table[2]


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_is_picked_in_both_orders(order):
    points = [("tt temp=27.0 vdd=1.8", operating_point(623.0, 839.0)),           # 34.7%
              ("ss_rchigh temp=125.0 vdd=1.62", operating_point(674.0, 709.0))]  # 5.2%
    table, _ = analytic_table(analytic_found(full=dict(points[::order])))
    assert table[-1] == ("Over the 2 distinct points of the full-corner set the least margin of RLmax over RL is "
                         "5.2%, at ss_rchigh temp=125.0 vdd=1.62 (RL 674 ohm, RLmax 709 ohm).")


def test_a_repeated_point_is_counted_once_in_the_summary():
    full = {"tt temp=27.0 vdd=1.8": operating_point(623.0, 839.0),
            "ss_rchigh temp=125.0 vdd=1.62": operating_point(674.0, 709.0),
            "ss_hot_low_rchigh temp=125.0 vdd=1.62": operating_point(674.0, 709.0)}
    table, _ = analytic_table(analytic_found(full=full))
    assert table[-1].startswith("Over the 2 distinct points of the full-corner set")


def test_missing_analytic_figures_fail():
    incomplete = operating_point(623.0, 839.0)
    del incomplete["divider"]
    with pytest.raises(StudyError, match="no divider at tt"):
        analytic_table(analytic_found(ci={"tt": incomplete}))
    del incomplete["tail"]
    with pytest.raises(StudyError, match="no tail at ss_rchigh"):
        analytic_table(analytic_found(full={"ss_rchigh temp=125.0 vdd=1.62": incomplete}))
    with pytest.raises(StudyError, match="no gain_db at tt"):
        analytic_table({**analytic_found(), "conversion": {"tt": {"supply_ma": 3.1}}})
    with pytest.raises(StudyError, match="nothing at tt"):
        analytic_table(analytic_found(ci={"ss_hot_low": operating_point(595.0, 704.0)}))


def test_a_garbled_analytic_line_fails():
    found = analytic_found()
    found["analytic"] = "analytic tt: supply=1.8, drop=0.90681, load_current=0.0015708, gm=2.3e-2x\n"
    with pytest.raises(StudyError, match="garbled"):
        analytic_table(found)


def test_swap_signs_pass_and_a_wrong_one_fails():
    signs = {"sign_normal": 1.0, "sign_swapped": -1.0, "sign_inverted": 1.0}
    assert study.swap_table(simulator({"swap": {"tt": signs}}))[1] == []
    table, failures = study.swap_table(simulator({"swap": {"tt": {**signs, "sign_swapped": 1.0}}}))
    assert failures == ["swapped: sign 1.0 where -1 is expected"]


@pytest.mark.parametrize("found, says", [({"tt": {"sign_normal": 1.0, "sign_swapped": -1.0}}, "no sign for inverted"),
                                         ({}, "nothing at tt"),
                                         ("swap tt: sign_normal=1, sign_swapped=-1 sign_inverted=1\n", "garbled")])
def test_a_swap_table_without_its_signs_fails(found, says):
    with pytest.raises(StudyError, match=says):
        study.swap_table(simulator({"swap": found}))


def schematic_corner(gain=13.26, noise=2.589, bandwidth=258.9, supply=3.139):
    return ({"gain_db": gain, "gain_single_ended_db": gain, "gain_balanced_db": gain + 0.002, "supply_ma": supply,
             "floor_db": -122.4, "rf_pin_mv": 3.133}, {"noise_nv": noise, "bw_mhz": bandwidth})


def schematic_table(corners):
    conversion = {name: values[0] for name, values in corners}
    static = {name: values[1] for name, values in corners}
    return study.schematic_table(simulator({"conversion": conversion, "static": static}))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("row, better, worse, says", [
    ("gain", 13.26, 9.85, "gain 9.85 dB at"),
    ("noise", 2.589, 3.217, "noise 3.217 nV/rtHz at"),
    ("bandwidth", 258.9, 221.6, "bandwidth 221.6 MHz at"),
    ("supply", 3.139, 3.227, "supply 3.227 mA at"),
])
def test_the_worst_corner_of_each_row_in_both_orders(order, row, better, worse, says):
    corners = [("tt", schematic_corner(**{row: better})), ("ss_hot_low", schematic_corner(**{row: worse}))]
    lines, _ = schematic_table(corners[::order])
    assert f"{says} ss_hot_low" in lines[-1]


@pytest.mark.parametrize("row, value, passes", [("gain", 8.6, True), ("gain", 8.59, False),
                                                ("noise", 3.5, True), ("noise", 3.51, False),
                                                ("bandwidth", 100.0, True), ("bandwidth", 99.9, False)])
def test_the_schematic_targets_just_inside_and_past(row, value, passes):
    _, failures = schematic_table([("tt", schematic_corner()), ("ss_hot_low", schematic_corner(**{row: value}))])
    assert (failures == []) is passes
    if not passes:
        assert failures[0].startswith(f"{row} ") and "at ss_hot_low" in failures[0]


def test_a_missing_schematic_figure_fails():
    conversion, static = schematic_corner()
    del static["bw_mhz"]
    with pytest.raises(StudyError, match="no bw_mhz at tt"):
        study.schematic_table(simulator({"conversion": {"tt": conversion}, "static": {"tt": static}}))
    with pytest.raises(StudyError, match="no noise_nv, bw_mhz at ss_hot_low"):
        study.schematic_table(simulator({"conversion": {"tt": conversion, "ss_hot_low": conversion},
                                         "static": {"tt": schematic_corner()[1]}}))
    with pytest.raises(StudyError, match="no corner"):
        study.schematic_table(simulator({"conversion": {}, "static": {}}))


def test_a_garbled_schematic_line_fails():
    conversion, static = schematic_corner()
    with pytest.raises(StudyError, match="garbled"):
        study.schematic_table(simulator({"conversion": {"tt": conversion},
                                         "static": "static tt: noise_nv=2.589, bw_mhz=\n"}))


# ------------------------------------------------------------------
# Swap bench on synthetic phases
# ------------------------------------------------------------------

SPAN = analysis.SPAN
STEP = SPAN / analysis.POINTS
TSETTLE = 512 * STEP
TIME = np.arange(512 + analysis.POINTS + 8) * STEP


def swap_folder(folder, phases):
    """swap.txt in ngspice's wrdata layout, an IF tone at the given phase in degrees for each copy."""
    columns = []
    for case in study.EXPECTED_SIGNS:
        for quarter in (0, 90):
            output = 0.02 * np.cos(2 * math.pi * 45e6 * TIME + math.radians(phases[f"{case}_{quarter}"]))
            columns += [TIME, 0.9 + output / 2, TIME, 0.9 - output / 2]
    np.savetxt(folder / "swap.txt", np.column_stack(columns), fmt="% .10e", delimiter=" ", newline=" \n")
    return folder


PHASES = {"normal_0": 10.0, "normal_90": 100.0,        # IF follows the RF step
          "swapped_0": 10.0, "swapped_90": -80.0,      # IF moves against it
          "inverted_0": 190.0, "inverted_90": 280.0}   # LO inverted, IF 180 degrees over


def test_swap_signs_from_synthetic_phases(tmp_path):
    signs = study.swap_post(swap_folder(tmp_path, PHASES), {"tsettle": TSETTLE})
    assert signs == {"sign_normal": 1, "sign_swapped": -1, "sign_inverted": 1}


def test_an_undecided_phase_step_fails(tmp_path):
    folder = swap_folder(tmp_path, {**PHASES, "swapped_90": -35.0})
    with pytest.raises(StudyError, match="neither"):
        study.swap_post(folder, {"tsettle": TSETTLE})


def test_a_missing_swap_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        study.swap_post(tmp_path, {"tsettle": TSETTLE})


def test_the_table_carries_the_rf_amplitude_at_the_pin():
    lines, _ = schematic_table([("tt", schematic_corner())])
    assert lines[2].endswith("| -122.4 | 3.133 |")
    conversion, static = schematic_corner()
    del conversion["rf_pin_mv"]
    with pytest.raises(StudyError, match="rf_pin_mv"):
        study.schematic_table(simulator({"conversion": {"tt": conversion}, "static": {"tt": static}}))
