# ==================================================================
# test_study.py  Hand figures and study tables of the mixer
# ==================================================================
import json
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
    monkeypatch.setattr(study.common.subprocess, "run", run)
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
# Runs with settings and with samples
# ------------------------------------------------------------------

def test_settings_and_samples_reach_the_command_line(monkeypatch):
    commands = []

    def run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, "conversion tt vlo=0.1: gain_db=9.5\n", "")
    monkeypatch.setattr(study.common.subprocess, "run", run)
    monkeypatch.setattr(study.common, "sample_figures", lambda *arguments: {"read": arguments})

    assert study.simulate("conversion", "tt", at=("vlo=0.1",)) == {"tt vlo=0.1": {"gain_db": 9.5}}
    assert study.simulate("isolation", "tt", samples=30) == {"read": (study.CONFIG, "isolation", "tt", 30)}
    assert commands == [
        ["signoff", "sim", study.CONFIG, "conversion", "--schematic", "--corner", "tt", "--at", "vlo=0.1"],
        ["signoff", "sim", study.CONFIG, "isolation", "--schematic", "--corner", "tt", "--samples", "30"]]


def test_figures_of_a_log_read_back():
    text = "Simulation of tt_sample_3\nlo_if_db = 41.2\nleak_mv = 1.7e-3\nfloor_db = -151\nsettled\n"
    assert study.log_figures(text) == {"lo_if_db": 41.2, "leak_mv": 1.7e-3, "floor_db": -151.0}


def test_a_garbled_log_figure_fails():
    with pytest.raises(StudyError, match="no finite number"):
        study.log_figures("lo_if_db = 41.2\nx = abc\n")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_a_log_figure_that_is_no_finite_number_fails(value):
    with pytest.raises(StudyError):
        study.log_figures(f"lo_if_db = {value}\n")


def sample_run(root, index, **logs):
    run = root / "mixer.sim.isolation" / "spec" / "isolation" / f"tt_sample_{index}"
    run.mkdir(parents=True)
    for name, text in logs.items():
        (run / f"{name}.log").write_text(text)
    return run


def test_sample_figures_read_back_from_the_logs(tmp_path):
    sample_run(tmp_path, 1, post="lo_if_db = 41.2\nfloor_db = -151\n")
    sample_run(tmp_path, 2, run="tau = 5.2e-08\n", post="lo_if_db = 38.9\n")
    found = study.sample_figures("signoff/mixer.toml", "isolation", "tt", 2, tmp_path)
    assert found == {"tt": {1: {"lo_if_db": 41.2, "floor_db": -151.0}, 2: {"tau": 5.2e-08, "lo_if_db": 38.9}}}


@pytest.mark.parametrize("folder", [False, True])
def test_a_sample_without_its_folder_or_log_fails(tmp_path, folder):
    sample_run(tmp_path, 1, post="lo_if_db = 41.2\n")
    if folder:
        sample_run(tmp_path, 2)
    with pytest.raises(StudyError, match="no log of sample 2 at tt"):
        study.sample_figures("signoff/mixer.toml", "isolation", "tt", 2, tmp_path)


def test_a_garbled_sample_log_fails(tmp_path):
    sample_run(tmp_path, 1, post="lo_if_db = 41.2 dB\nfloor_db = low\n")
    with pytest.raises(StudyError, match="floor_db"):
        study.sample_figures("signoff/mixer.toml", "isolation", "tt", 1, tmp_path)


# ------------------------------------------------------------------
# Run labels
# ------------------------------------------------------------------

LABELS = {"tt vlo=0.1": {}, "tt vlo=0.15": {}, "tt_cold vlo=0.25": {},
          "ff_cold_high settle_constants=3.0": {}, "ff_cold_high settle_constants=30.0": {}}


@pytest.mark.parametrize("corner, setting, value, expected", [
    ("tt", "vlo", 0.1, "tt vlo=0.1"),
    ("tt", "vlo", 0.15, "tt vlo=0.15"),
    ("ff_cold_high", "settle_constants", 3, "ff_cold_high settle_constants=3.0"),
    ("ff_cold_high", "settle_constants", 30, "ff_cold_high settle_constants=30.0"),
])
def test_a_label_is_found_by_its_number(corner, setting, value, expected):
    assert study.label(LABELS, corner, setting, value) == expected


@pytest.mark.parametrize("corner, setting, value", [("tt", "vlo", 0.25),        # only tt_cold has it
                                                    ("tt", "vlo", 0.2),
                                                    ("tt", "temp", 0.1),
                                                    ("fs_cold_high", "settle_constants", 3)])
def test_a_missing_run_fails(corner, setting, value):
    with pytest.raises(StudyError, match="no run at"):
        study.label(LABELS, corner, setting, value)


def test_a_setting_that_is_no_number_fails():
    with pytest.raises(StudyError, match="no number"):
        study.label({"tt vlo=high": {}}, "tt", "vlo", 0.1)


# ------------------------------------------------------------------
# Limits of the spec rows
# ------------------------------------------------------------------

def test_the_isolation_limit_comes_from_the_locked_file():
    assert study.row_limit("lo_if_isolation", "min") == 35.0
    assert study.row_limit("lo_if_isolation", "min", f"{STUDY}/limits.toml") == 35.0


@pytest.mark.parametrize("name, bound", [("lo_if_isolation", "max"),
                                         ("input_noise", "max"),
                                         ("conversion_gain", "min"),      # a string
                                         ("mixer_area", "max")])
def test_a_row_without_its_limit_fails(name, bound):
    with pytest.raises(StudyError, match=f"no {bound} limit for the row {name}"):
        study.row_limit(name, bound, f"{STUDY}/limits.toml")


def test_a_boolean_limit_fails():
    with pytest.raises(StudyError):
        study.row_limit("supply_current", "max", f"{STUDY}/limits.toml")


@pytest.mark.parametrize("config", ["absent.toml", "missing_include.toml", "garbled.toml"])
def test_a_configuration_without_readable_rows_fails(config):
    with pytest.raises(StudyError, match=r"\.toml"):
        study.row_limit("lo_if_isolation", "min", f"{STUDY}/{config}")


# ------------------------------------------------------------------
# Leak estimate and percentile by hand
# ------------------------------------------------------------------

def leak_point(imbalance=18e-6):
    """A tt sample with RL = 0.9068 V / 1.5708 mA = 577.29 ohm."""
    return {"supply": 1.8, "tail": 0.364, "switch_vdsat": 0.117, "core_current": 3.1416e-3,
            "drop": 0.9068, "load_current": 1.5708e-3, "imbalance": imbalance, "if_response": 0.2838}


def test_the_leak_estimate_by_hand():
    # (4/pi) x 18 uA x 577.29 ohm x 0.2838 = 1.2732 x 18e-6 x 577.29 x 0.2838 = 3.7548 mV
    # 2 x 0.2 V / 3.7548 mV = 106.53, and 20 log10(106.53) = 40.55 dB
    assert study.leak_estimate_db(0.2, leak_point()) == pytest.approx(40.55, abs=0.01)
    assert study.leak_estimate_db(0.2, leak_point(-18e-6)) == pytest.approx(40.55, abs=0.01)


def test_twice_the_imbalance_costs_6_db():
    gap = study.leak_estimate_db(0.2, leak_point(18e-6)) - study.leak_estimate_db(0.2, leak_point(36e-6))
    assert gap == pytest.approx(6.02, abs=0.005)


@pytest.mark.parametrize("change, says", [({"imbalance": 0.0}, "no current imbalance"),
                                          ({"if_response": 0.0}, "no current imbalance"),
                                          ({"drop": 0.0}, "no load resistance")])
def test_an_operating_point_that_predicts_no_leak_fails(change, says):
    with pytest.raises(StudyError, match=says):
        study.leak_estimate_db(0.2, {**leak_point(), **change})


def test_the_value_that_95_percent_reach_by_hand():
    # the 5th percentile lies 0.05 x 29 = 1.45 ranks above the least,
    # so between 2 and 3 at 2 + 0.45 x (3 - 2) = 2.45
    values = np.random.default_rng(7).permutation(np.arange(1.0, 31.0))
    assert study.percentile_exceeded(list(values)) == pytest.approx(2.45, abs=1e-12)


# ------------------------------------------------------------------
# Tables on made-up figures
# ------------------------------------------------------------------

def simulator(found):
    """A stand-in for study.simulate: runs with --at under "BENCH at", sampled runs under "BENCH samples"."""
    def simulate(bench, corner=None, config=study.CONFIG, at=(), samples=None):
        figures = found[bench + (" at" if at else "") + (" samples" if samples is not None else "")]
        if isinstance(figures, str):
            figures = study.parse(bench, figures)
        return {name: values for name, values in figures.items() if corner in (None, name.split()[0])}
    return simulate


def operating_point(load, rlmax):
    """Analytic bench figures that give RL and RLmax in ohm (VLmax = 1.75 - 0.25 - 0.125 = 1.375 V)."""
    return {"supply": 1.75, "tail": 0.25, "switch_vdsat": 0.125, "core_current": 2.75 / rlmax,
            "drop": load / 1024, "load_current": 1 / 1024, "gm": 0.0229, "degeneration": 10.1, "divider": 0.9228}


def analytic_found(ci=None, full=None, fft=13.26):
    ci = ci or {"tt": operating_point(623.0, 839.0), "ss_hot_low": operating_point(595.0, 704.0)}
    full = full or {"tt temp=27.0 vdd=1.8": operating_point(623.0, 839.0)}
    return {"conversion": {"tt": {"gain_db": fft}}, "analytic": ci, "analytic at": full}


def analytic_table(found, path=1.2):
    return study.analytic_table(simulator(found), f"{STUDY}/pvt.toml", lambda: path)


def test_made_up_figures_meet_every_bound():
    table, failures = analytic_table(analytic_found())
    assert failures == []
    # 16.66 dB as in test_analytic_gain_by_hand, and 16.66 + 20log10(595 / 623) = 16.26 dB. A source
    # path of 1.2 ohm takes 20log10(1.2313 / 1.2588) = -0.19 dB off both.
    assert table[4] == "| tt | 623 | 839 | yes | 16.66 | 16.47 | 13.26 | -3.40 | pass |"
    assert table[5] == "| ss_hot_low | 595 | 704 | yes | 16.26 | 16.07 | | | |"
    assert table[0].startswith("The layout's source path, 1.200 ohm a side")


def test_a_missing_extraction_of_the_transconductor_fails(tmp_path):
    with pytest.raises(StudyError, match="no source path of gm_pair"):
        study.source_path_ohm(tmp_path / "gm_pair.spice")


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
    assert ("| pass |" if passes else "| FAIL |") in table[4]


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


# ------------------------------------------------------------------
# Schematic table
# ------------------------------------------------------------------

def schematic_corner(gain=13.26, noise=2.589, bandwidth=258.9, supply=3.139, iip3=-2.0):
    return ({"gain_db": gain, "supply_ma": supply, "floor_db": -122.4, "rf_pin_mv": 3.133},
            {"gain_db": gain + 0.002}, {"noise_nv": noise, "bw_mhz": bandwidth},
            {"iip3_dbm": iip3, "im3_slope": 3.01, "im3_floor_db": -96.3})


def isolation_samples(count=30, **changed):
    """lo_if_db of each sample, 45 dB unless changed ("sample_3": 39.0)."""
    return {index: {"lo_if_db": changed.get(f"sample_{index}", 45.0)} for index in range(1, count + 1)}


def schematic_found(corners, isolation=None, compression=None):
    found = {bench: {name: values[column] for name, values in corners}
             for column, bench in enumerate(("conversion", "balanced", "static", "twotone"))}
    found["isolation samples"] = {"tt": isolation or isolation_samples()}
    found["compression"] = {name: compression or {"p1db_dbm": -11.6, "small_gain_db": 13.2} for name, _ in corners}
    return found


def schematic_table(corners, **found):
    return study.schematic_table(simulator(schematic_found(corners, **found)))


def worst_line(lines):
    (line,) = [line for line in lines if line.startswith("Worst of each row")]
    return line


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("row, better, worse, says", [
    ("gain", 13.26, 9.85, "gain 9.85 dB at"),
    ("noise", 2.589, 3.217, "noise 3.217 nV/rtHz at"),
    ("bandwidth", 258.9, 221.6, "bandwidth 221.6 MHz at"),
    ("supply", 3.139, 3.227, "supply 3.227 mA at"),
    ("iip3", -2.0, -5.5, "IIP3 -5.50 dBm at"),
])
def test_the_worst_corner_of_each_row_in_both_orders(order, row, better, worse, says):
    corners = [("tt", schematic_corner(**{row: better})), ("ss_hot_low", schematic_corner(**{row: worse}))]
    lines, _ = schematic_table(corners[::order])
    assert f"{says} ss_hot_low" in worst_line(lines)


@pytest.mark.parametrize("first, second, worst", [(39.0, 42.0, 3), (42.0, 39.0, 17)])
def test_the_worst_isolation_sample_in_both_orders(first, second, worst):
    lines, _ = schematic_table([("tt", schematic_corner())],
                               isolation=isolation_samples(sample_3=first, sample_17=second))
    assert lines[-1].startswith(f"LO-to-IF isolation at tt, worst of 30 samples: 39.00 dB (sample {worst}). ")


def test_p1db_is_given_below_the_iip3_at_tt():
    lines, _ = schematic_table([("tt", schematic_corner(iip3=-2.0)), ("ss_hot_low", schematic_corner(iip3=-5.5))])
    # -2.00 - (-11.60) = 9.60 dB, against the IIP3 of tt rather than the worst corner
    assert lines[-1].endswith("Input P1dB at tt: -11.60 dBm, 9.60 dB below IIP3 there.")


@pytest.mark.parametrize("row, value, passes", [("gain", 8.6, True), ("gain", 8.59, False),
                                                ("noise", 3.5, True), ("noise", 3.51, False),
                                                ("bandwidth", 100.0, True), ("bandwidth", 99.9, False)])
def test_the_schematic_targets_just_inside_and_past(row, value, passes):
    _, failures = schematic_table([("tt", schematic_corner()), ("ss_hot_low", schematic_corner(**{row: value}))])
    assert (failures == []) is passes
    if not passes:
        assert failures[0].startswith(f"{row} ") and "at ss_hot_low" in failures[0]


@pytest.mark.parametrize("value, passes", [(38.0, True), (37.99, False)])
def test_the_isolation_target_just_inside_and_past(value, passes):
    _, failures = schematic_table([("tt", schematic_corner())], isolation=isolation_samples(sample_17=value))
    assert (failures == []) is passes
    if not passes:
        assert failures[0].startswith("isolation ") and "at tt sample 17" in failures[0]


def test_an_isolation_miss_prints_its_value():
    _, failures = schematic_table([("tt", schematic_corner())], isolation=isolation_samples(sample_17=37.99))
    assert "37.99" in failures[0]


def test_a_missing_schematic_figure_fails():
    conversion, balanced, static, twotone = schematic_corner()
    del static["bw_mhz"]
    with pytest.raises(StudyError, match="no bw_mhz at tt"):
        study.schematic_table(simulator(schematic_found([("tt", (conversion, balanced, static, twotone))])))
    found = schematic_found([("tt", schematic_corner()), ("ss_hot_low", schematic_corner())])
    del found["static"]["ss_hot_low"]
    with pytest.raises(StudyError, match="static printed nothing at ss_hot_low"):
        study.schematic_table(simulator(found))
    del found["twotone"]["ss_hot_low"]["im3_slope"]
    found["static"]["ss_hot_low"] = static | {"bw_mhz": 258.9}
    with pytest.raises(StudyError, match="no im3_slope at ss_hot_low"):
        study.schematic_table(simulator(found))
    with pytest.raises(StudyError, match="no corner"):
        study.schematic_table(simulator(schematic_found([])))


def test_a_figure_of_the_same_name_from_another_bench_is_not_taken():
    # the static bench once printed its own supply_ma at the LO crest, which replaced the conversion figure
    conversion, balanced, static, twotone = schematic_corner(supply=3.139)
    lines, _ = study.schematic_table(simulator(schematic_found([("tt", (conversion, balanced,
                                                                        static | {"supply_ma": 3.9}, twotone))])))
    assert "| 3.139 |" in lines[2] and "supply 3.139 mA at tt" in worst_line(lines)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_p1db_corner_in_both_orders(order):
    corners = [("tt", schematic_corner()), ("ss_hot_low", schematic_corner())][::order]
    found = schematic_found(corners)
    found["compression"]["ss_hot_low"] = {"p1db_dbm": -12.4}
    lines, _ = study.schematic_table(simulator(found))
    assert worst_line(lines).endswith("P1dB -12.40 dBm at ss_hot_low.")


def test_a_missing_p1db_fails():
    with pytest.raises(StudyError, match="no p1db_dbm at tt"):
        schematic_table([("tt", schematic_corner())], compression={"small_gain_db": 13.2})


@pytest.mark.parametrize("count", [29, 31])
def test_a_sampled_bench_with_the_wrong_count_fails(count):
    with pytest.raises(StudyError, match=f"gave {count} samples, not 30"):
        schematic_table([("tt", schematic_corner())], isolation=isolation_samples(count))


def test_a_sample_without_its_isolation_fails():
    samples = isolation_samples()
    samples[12] = {"leak_mv": 1.7e-3}
    with pytest.raises(StudyError, match="no lo_if_db at 12"):
        schematic_table([("tt", schematic_corner())], isolation=samples)


def test_a_garbled_schematic_line_fails():
    found = schematic_found([("tt", schematic_corner())])
    found["static"] = "static tt: noise_nv=2.589, bw_mhz=\n"
    with pytest.raises(StudyError, match="garbled"):
        study.schematic_table(simulator(found))


def test_the_table_carries_the_rf_amplitude_at_the_pin():
    lines, _ = schematic_table([("tt", schematic_corner())])
    assert lines[2].endswith("| -2.00 | 3.01 | -11.60 | -122.4 | -96.3 | 3.133 |")
    conversion, balanced, static, twotone = schematic_corner()
    del conversion["rf_pin_mv"]
    with pytest.raises(StudyError, match="rf_pin_mv"):
        study.schematic_table(simulator(schematic_found([("tt", (conversion, balanced, static, twotone))])))


def test_the_balanced_gain_is_not_taken_for_the_single_ended_one():
    conversion, balanced, static, twotone = schematic_corner(gain=13.043)
    lines, _ = study.schematic_table(simulator(schematic_found([("tt", (conversion, {"gain_db": -88.7}, static,
                                                                        twotone))])))
    assert lines[2].startswith("| tt | 13.043 | -88.700 |") and "gain 13.04 dB at tt" in worst_line(lines)


# ------------------------------------------------------------------
# Isolation at the cold corners
# ------------------------------------------------------------------

LO_AMPLITUDE = 0.2
ESTIMATE = study.leak_estimate_db(LO_AMPLITUDE, leak_point())     # 40.55 dB


def cold_found(**corners):
    """Isolation of 30 samples at each cold corner (45 dB unless given), tt's worst sample near the estimate."""
    found = {corner: isolation_samples(sample_1=ESTIMATE - 1.0) for corner in study.COLD_CORNERS}
    found.update(corners)
    operating = {index: leak_point() for index in range(1, 31)}
    return {"isolation samples": found, "analytic samples": {"tt": operating}}


def cold_table(found):
    return study.cold_table(simulator(found), LO_AMPLITUDE)


def cold_row(lines, corner):
    (line,) = [line for line in lines if line.startswith(f"| {corner} |")]
    return line


def test_made_up_cold_samples_meet_every_bound():
    lines, failures = cold_table(cold_found())
    assert failures == []
    assert cold_row(lines, "ss_cold_low_rchigh") == "| ss_cold_low_rchigh | 30 | 39.55 | 1 | 45.00 | 0 |"
    assert lines[-1] == ("Hand estimate of the worst tt sample (1): dI 18.00 uA, RL 577 ohm, |H_IF(855 MHz)| "
                         "0.2838, so 40.55 dB against 39.55 dB from the bench (+1.00 dB).")


@pytest.mark.parametrize("corner", ["tt", "fs_cold_high"])
@pytest.mark.parametrize("first, second, worst", [(39.8, 42.0, 3), (42.0, 39.8, 17)])
def test_the_worst_cold_sample_in_both_orders(corner, first, second, worst):
    lines, _ = cold_table(cold_found(**{corner: isolation_samples(sample_3=first, sample_17=second)}))
    assert cold_row(lines, corner).startswith(f"| {corner} | 30 | 39.80 | {worst} |")
    if corner == "tt":
        assert f"worst tt sample ({worst})" in lines[-1]


def test_the_95_percent_value_of_a_corner():
    # 36 to 65 dB, so 1.45 ranks above the least at 37 + 0.45 = 37.45 dB
    values = np.random.default_rng(11).permutation(np.arange(36.0, 66.0))
    samples = {index: {"lo_if_db": float(value)} for index, value in enumerate(values, 1)}
    lines, _ = cold_table(cold_found(ff_cold_high=samples))
    assert cold_row(lines, "ff_cold_high").endswith("| 36.00 | " + str(int(np.argmin(values)) + 1)
                                                    + " | 37.45 | 0 |")


@pytest.mark.parametrize("value, below", [(35.0, 0), (34.99, 1)])
def test_a_sample_at_the_limit_meets_it(value, below):
    lines, failures = cold_table(cold_found(fs_cold_high=isolation_samples(sample_9=value)))
    assert cold_row(lines, "fs_cold_high").endswith(f"| 9 | 45.00 | {below} |")
    if below:
        assert failures == ["1 of 30 samples at fs_cold_high read below 35 dB, the worst 34.99 dB (sample 9)"]
    else:
        assert failures == []


def test_a_sample_that_is_no_number_fails_the_cold_table():
    value = math.nan
    with pytest.raises(StudyError, match="no finite"):
        cold_table(cold_found(fs_cold_high=isolation_samples(sample_9=value)))


@pytest.mark.parametrize("gap, passes", [(1.5, True), (1.51, False), (-1.5, True), (-1.51, False)])
def test_the_hand_estimate_just_inside_and_past_its_bound(gap, passes):
    found = cold_found(tt=isolation_samples(sample_1=ESTIMATE - gap))
    lines, failures = cold_table(found)
    assert (failures == []) is passes
    if not passes:
        assert failures[0].startswith("the hand estimate 40.55 dB lies") and "more than 1.5 dB" in failures[0]


def test_a_sample_without_an_imbalance_fails():
    found = cold_found()
    found["analytic samples"]["tt"][1] = leak_point(0.0)
    with pytest.raises(StudyError, match="no current imbalance"):
        cold_table(found)
    del found["analytic samples"]["tt"][1]["imbalance"]
    with pytest.raises(StudyError, match="no imbalance at 1"):
        cold_table(found)


@pytest.mark.parametrize("count", [29, 31])
def test_a_cold_corner_with_the_wrong_count_fails(count):
    with pytest.raises(StudyError, match=f"isolation at ss_cold_low_rchigh gave {count} samples"):
        cold_table(cold_found(ss_cold_low_rchigh=isolation_samples(count)))


# ------------------------------------------------------------------
# LO amplitude sweep
# ------------------------------------------------------------------

def sweep_found(gains, intercepts):
    conversion = "".join(f"conversion tt vlo={amplitude:g}: gain_db={gain}\n"
                         for amplitude, gain in zip(study.LO_AMPLITUDES, gains))
    twotone = "".join(f"twotone tt vlo={amplitude:g}: iip3_dbm={iip3}, im3_slope=3.02\n"
                      for amplitude, iip3 in zip(study.LO_AMPLITUDES, intercepts))
    return {"conversion at": conversion, "twotone at": twotone}


def test_a_rising_gain_and_a_falling_iip3():
    lines, failures = study.losweep_table(simulator(sweep_found([9.0, 11.0, 12.0, 12.5], [-1.0, -3.0, -6.0, -9.5])))
    assert failures == []
    assert lines[2] == "| 0.1 | 9.00 | 7.59 | -1.00 | -3.25 | 3.02 |"
    assert lines[-2] == ("From 0.1 to 0.25 V the gain here rises from 9.00 to 12.50 dB, and the reference's rises "
                         "from 7.59 to 13.47 dB.")
    assert lines[-1] == "IIP3 here falls from -1.00 to -9.50 dBm, and the reference's falls from -3.25 to -23.77 dBm."


@pytest.mark.parametrize("values, expected", [([1.0, 2.0, 3.0, 4.0], "rises"),
                                              ([4.0, 3.0, 2.0, 1.0], "falls"),
                                              ([1.0, 3.0, 2.0, 4.0], "is not monotonic"),
                                              ([1.0, 2.0, 2.0, 4.0], "is not monotonic")])
def test_the_trend_of_a_sweep(values, expected):
    assert study.trend(values) == expected


def test_a_gain_that_turns_is_not_monotonic():
    lines, _ = study.losweep_table(simulator(sweep_found([9.0, 11.0, 10.5, 12.5], [-1.0, -3.0, -6.0, -9.5])))
    assert "the gain here is not monotonic from 9.00 to 12.50 dB" in lines[-2]


def test_a_missing_amplitude_fails():
    found = sweep_found([9.0, 11.0, 12.0, 12.5], [-1.0, -3.0, -6.0, -9.5])
    found["twotone at"] = found["twotone at"].replace("vlo=0.25", "vlo=0.3")
    with pytest.raises(StudyError, match="no run at tt with vlo=0.25"):
        study.losweep_table(simulator(found))


# ------------------------------------------------------------------
# Bias settling
# ------------------------------------------------------------------

def drift_corner(error):
    return {"tau_formula_ns": 50.0 * (1 + error / 100), "tau_drift_ns": 50.0, "tau_error_pct": error}


def settling_found(drift=None, slope=(3.0, 3.0), iip3=(-2.0, -2.0)):
    twotone = "".join(f"twotone {corner} settle_constants={constants:.1f}: iip3_dbm={intercept}, im3_slope={value}\n"
                      for corner in study.DR5_CORNERS
                      for constants, intercept, value in zip((3, 30), iip3, slope))
    return {"drift": drift or {"tt": drift_corner(1.2), "ss_hot_low": drift_corner(-2.4)}, "twotone at": twotone}


@pytest.mark.parametrize("error, passes", [(5.0, True), (5.01, False), (-5.0, True), (-5.01, False)])
def test_the_drift_just_inside_and_past_five_percent(error, passes):
    found = settling_found({"tt": drift_corner(1.2), "ss_hot_low": drift_corner(error)})
    lines, failures = study.settling_table(simulator(found))
    assert (failures == []) is passes
    assert f"| ss_hot_low | {50 * (1 + error / 100):.1f} | 50.0 | {error:+.2f} |" in lines
    if not passes:
        assert failures == [f"the formula misses the drift at ss_hot_low by {error:+.2f}%"]


@pytest.mark.parametrize("slope, passes", [(2.9, True), (3.1, True), (2.89, False), (3.11, False)])
@pytest.mark.parametrize("run", [0, 1])
def test_the_dr5_slope_just_inside_and_past(slope, passes, run):
    slopes = [3.0, 3.0]
    slopes[run] = slope
    lines, failures = study.settling_table(simulator(settling_found(slope=slopes)))
    assert (failures == []) is passes
    if not passes:
        constants = (3, 30)[run]
        assert failures == [f"IM3 slope {slope:.3f} at {corner} after {constants} tau" for corner in study.DR5_CORNERS]


@pytest.mark.parametrize("short, passes", [(-2.5, True), (-1.5, True), (-2.51, False), (-1.49, False)])
def test_the_dr5_iip3_just_inside_and_past(short, passes):
    lines, failures = study.settling_table(simulator(settling_found(iip3=(short, -2.0))))
    assert (failures == []) is passes
    assert f"| ff_cold_high | 3 | 3.000 | {short:.3f} |" in lines


def test_a_missing_settling_run_fails():
    found = settling_found()
    found["twotone at"] = found["twotone at"].replace("fs_cold_high settle_constants=30.0", "fs_cold_high x=30.0")
    with pytest.raises(StudyError, match="no run at fs_cold_high with settle_constants=30"):
        study.settling_table(simulator(found))
    found = settling_found({"tt": {"tau_formula_ns": 50.0, "tau_drift_ns": 49.0}})
    with pytest.raises(StudyError, match="no tau_error_pct at tt"):
        study.settling_table(simulator(found))


# ------------------------------------------------------------------
# Swap bench on synthetic phases
# ------------------------------------------------------------------

TAU = 10e-9
STEP = analysis.TIME_STEP


def swap_folder(folder, phases, end=80e-9, early=None):
    """swap.txt in ngspice's wrdata layout with settle.txt, an IF tone at the given phase in degrees per copy.

    Before 30 ns the copies carry the early phases, if given, in place of their own.
    """
    time = np.arange(0.0, end, STEP)
    columns = []
    for case in study.EXPECTED_SIGNS:
        for quarter in (0, 90):
            phase = np.full(len(time), math.radians(phases[f"{case}_{quarter}"]))
            if early:
                phase[time < 30e-9] = math.radians(early[f"{case}_{quarter}"])
            output = 0.02 * np.cos(2 * math.pi * analysis.IF * time + phase)
            columns += [time, 0.9 + output / 2, time, 0.9 - output / 2]
    np.savetxt(folder / "swap.txt", np.column_stack(columns), fmt="% .12e", delimiter=" ", newline=" \n")
    (folder / "settle.txt").write_text(f"{TAU:.6e} {3 * TAU:.6e}\n")
    return folder


PHASES = {"normal_0": 10.0, "normal_90": 100.0,        # IF follows the RF step
          "swapped_0": 10.0, "swapped_90": -80.0,      # IF moves against it
          "inverted_0": 190.0, "inverted_90": 280.0}   # LO inverted, IF 180 degrees over


def test_swap_signs_from_synthetic_phases(tmp_path):
    assert study.swap_post(swap_folder(tmp_path, PHASES)) == {"sign_normal": 1, "sign_swapped": -1,
                                                               "sign_inverted": 1}


def test_the_swap_signs_come_from_the_closing_windows(tmp_path):
    # the windows start 80 - 2 x 22.2 = 35.6 ns into the run, past the reversed start
    early = {case: -phase for case, phase in PHASES.items()}
    assert study.swap_post(swap_folder(tmp_path, PHASES, early=early)) == {"sign_normal": 1, "sign_swapped": -1,
                                                                           "sign_inverted": 1}


def test_an_undecided_phase_step_fails(tmp_path):
    folder = swap_folder(tmp_path, {**PHASES, "swapped_90": -35.0})
    with pytest.raises(StudyError, match="neither"):
        study.swap_post(folder)


def test_a_missing_swap_file_fails(tmp_path):
    (swap_folder(tmp_path, PHASES) / "swap.txt").unlink()
    with pytest.raises(AnalysisError, match="waveform file is missing"):
        study.swap_post(tmp_path)


@pytest.mark.parametrize("text, says", [(None, "no settling time"),
                                        ("", "garbled"),
                                        ("1e-08\n", "garbled"),
                                        ("1e-08 3e-08 9e-08\n", "garbled"),
                                        ("10ns 30ns\n", "garbled"),
                                        ("nan 3e-08\n", "no positive times"),
                                        ("-1e-08 3e-08\n", "no positive times")])
def test_a_missing_or_garbled_settling_time_fails(tmp_path, text, says):
    settle = swap_folder(tmp_path, PHASES) / "settle.txt"
    if text is None:
        settle.unlink()
    else:
        settle.write_text(text)
    with pytest.raises(AnalysisError, match=says):
        study.swap_post(tmp_path)


@pytest.mark.parametrize("end, passes", [(64.5e-9, True), (64.4e-9, False)])
def test_a_run_too_short_to_settle_fails(tmp_path, end, passes):
    # two windows of 22.22 ns after the least 2 x 10 ns need the run to reach 64.44 ns
    folder = swap_folder(tmp_path, PHASES, end=end)
    if passes:
        assert study.swap_post(folder)["sign_swapped"] == -1
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            study.swap_post(folder)


# ------------------------------------------------------------------
# Hybrid mixer against the schematic
# ------------------------------------------------------------------

@pytest.mark.parametrize("hybrid, passes", [(3.0594, True), (2.9406, True), (3.0606, False), (2.9394, False)])
def test_the_supply_check_just_inside_and_past_2_percent(hybrid, passes):
    assert study.within_percent(hybrid, 3.0)[0] is passes
    assert study.within_percent(3.0, hybrid)[0] is (abs(3.0 - hybrid) / hybrid <= 0.02)


@pytest.mark.parametrize("hybrid, passes", [(13.29, True), (12.71, True), (13.31, False), (12.69, False)])
def test_the_gain_check_just_inside_and_past_0_3_db(hybrid, passes):
    assert study.within_db(hybrid, 13.0)[0] is passes
    assert study.within_db(13.0, hybrid)[0] is passes


def test_a_missing_or_broken_figure_fails():
    for figures in ({}, {"gain_db": math.nan}, {"gain_db": True}, None):
        with pytest.raises(StudyError, match="no gain_db"):
            study.figure(figures, "gain_db", "conversion")
    with pytest.raises(StudyError, match="percentage"):
        study.within_percent(3.0, 0.0)


def test_added_noise_by_hand():
    # sqrt(5^2 - 4^2) = 3
    assert study.added_noise(5.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(StudyError, match="adds no noise"):
        study.added_noise(4.0, 5.0)
    with pytest.raises(StudyError, match="adds no noise"):
        study.added_noise(4.0, 4.0)


def test_thermal_noise_by_hand():
    # sqrt(4 x 1.380649e-23 x 300.15 K x 50 ohm) = 0.9104 nV/rtHz
    assert study.thermal_noise_nv(50.0, 27.0) == pytest.approx(0.9104, abs=1e-4)
    with pytest.raises(StudyError):
        study.thermal_noise_nv(0.0, 27.0)


NOISE_LOG = """inoise_spectrum = 2.5e-09
onoise_r.x1.xgm_pair.rw0 = 3.0e-09
onoise_r.x1.xgm_pair.rw1 = 4.0e-09
onoise_r.x1.xgm_pair.rw2 = 9.0e-09
onoise_spectrum = 2.5e-08
"""


GATES = ["x1.xgm_pair.Rw0", "x1.xgm_pair.Rw1"]


def test_the_gate_resistors_of_a_noise_list_by_hand():
    # sqrt(3^2 + 4^2) = 5 nV at the output, over a gain of 10 (20 dB)
    assert study.element_noise_nv(NOISE_LOG, GATES) == pytest.approx(0.5)
    assert study.noise_gain_db(NOISE_LOG) == pytest.approx(20.0)


@pytest.mark.parametrize("log, names, says", [
    (NOISE_LOG, ["x1.xgm_pair.Rw0", "x1.xgm_pair.Rw7"], "no entry of 1 of 2"),
    (NOISE_LOG, ["x1.xlo_quad.Rw0"], "no entry of 1 of 1"),
    (NOISE_LOG, [], "no entry"),
    (NOISE_LOG.replace("inoise_spectrum", "total"), GATES, "no onoise_spectrum"),
    (NOISE_LOG.replace("= 3.0e-09", "= three"), GATES, "no number"),
    ("", GATES, "no onoise_spectrum")])
def test_a_missing_or_garbled_noise_list_fails(log, names, says):
    with pytest.raises(StudyError, match=says):
        study.element_noise_nv(log, names)


def test_the_source_ratio_by_hand():
    # 2 x 35.1 / (1.18 + 1.16) = 30.0
    assert study.source_ratio(35.1, 1.18, 1.16) == pytest.approx(30.0, abs=0.01)
    with pytest.raises(StudyError):
        study.source_ratio(35.1, 0.0, 1.16)


def outcomes(values, seconds=10.0):
    """Outcomes of the hybrid jobs with figures by netlist and name, a missing name left out."""
    found = {}
    for job in study.hybrid_jobs():
        figures = {name: values[job.netlist][name] for name in study.HYBRID_FIGURES[job.bench]
                   if name in values[job.netlist]}
        found[job] = study.Outcome(job, {1: figures} if job.samples else figures, seconds * max(job.samples, 1))
    return found


SCHEMATIC = {"gain_db": 13.0, "supply_ma": 3.0, "iip3_dbm": -5.0, "noise_nv": 4.0, "bw_mhz": 300.0,
             "lo_if_db": 45.0, "p1db_dbm": -15.0}
RESISTANCES = ({"ga": 15.0, "gb": 15.0}, {"sa": 1.2, "sb": 1.2, "sr": 36.0},
               {"gate": GATES, "source": ["x1.xgm_pair.Rw2"], "every": GATES + ["x1.xgm_pair.Rw2"]})
# 0.7 nV at the input against sqrt(4kT x 30 ohm) = 0.705 nV
CLOSE_LOG = NOISE_LOG.replace("3.0e-09", "4.2e-09").replace("4.0e-09", "5.6e-09")
LOGS = {"mixer": NOISE_LOG, study.HYBRID: CLOSE_LOG}


def test_the_hybrid_table_passes_a_close_hybrid():
    hybrid = {**SCHEMATIC, "gain_db": 12.75, "supply_ma": 3.05, "noise_nv": math.hypot(4.0, 0.70)}
    lines, failures = study.hybrid_table(outcomes({"mixer": SCHEMATIC, study.HYBRID: hybrid}), RESISTANCES, LOGS)
    assert failures == []
    assert "| gain_db | 13.000 | 12.750 | -0.250 |" in lines
    assert "| lo_if_db (sample 1) | 45.000 | 45.000 | +0.000 |" in lines
    assert any(line.startswith("| sr / mean(sa, sb), drawn at 30 | 30.00 |") for line in lines)
    assert "| conversion | 10.0 | 10.0 | 1.0 |" in lines and "| isolation | 10.0 | 10.0 | 1.0 |" in lines


@pytest.mark.parametrize("change, says", [({"supply_ma": 3.07}, "supply current"),
                                          ({"supply_ma": 2.93}, "supply current"),
                                          ({"gain_db": 13.31}, "conversion gain"),
                                          ({"gain_db": 12.69}, "conversion gain"),
                                          ({"noise_nv": 3.9}, "adds no noise")])
def test_the_hybrid_table_fails_a_hybrid_past_its_checks(change, says):
    hybrid = {**SCHEMATIC, "noise_nv": math.hypot(4.0, 0.70), **change}
    _, failures = study.hybrid_table(outcomes({"mixer": SCHEMATIC, study.HYBRID: hybrid}), RESISTANCES, LOGS)
    assert len(failures) == 1 and says in failures[0]


@pytest.mark.parametrize("scale, passes", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_the_gate_noise_check_just_inside_and_past_20_percent(scale, passes):
    # the gate share scaled against the hand figure of 0.7049 nV
    share = 0.7049 * scale
    log = NOISE_LOG.replace("3.0e-09", f"{share * 6e-9:.6e}").replace("4.0e-09", f"{share * 8e-9:.6e}")
    hybrid = {**SCHEMATIC, "noise_nv": math.hypot(4.0, 0.70)}
    lines, failures = study.hybrid_table(outcomes({"mixer": SCHEMATIC, study.HYBRID: hybrid}), RESISTANCES,
                                         {"mixer": NOISE_LOG, study.HYBRID: log})
    assert (failures == []) is passes
    assert any(line.endswith("| pass |" if passes else "| miss |") and "gate path" in line for line in lines)


def test_the_hybrid_table_fails_a_missing_figure_and_a_failed_run():
    hybrid = {name: value for name, value in SCHEMATIC.items() if name != "bw_mhz"}
    found = outcomes({"mixer": SCHEMATIC, study.HYBRID: hybrid})
    job = study.Job("conversion", "tt", study.HYBRID)
    found[job] = study.Outcome(job, error="signoff sim conversion failed (exit 1)")
    lines, failures = study.hybrid_table(found, RESISTANCES, {"mixer": NOISE_LOG, study.HYBRID: None})
    assert any("no bw_mhz" in failure for failure in failures)
    assert any("exit 1" in failure for failure in failures)
    assert any("check could not run" in failure for failure in failures)
    assert any("noise check could not run" in failure for failure in failures)
    assert "| conversion | 10.0 | not run |  |" in lines


def test_the_noise_table_lists_what_else_the_hybrid_adds():
    hybrid = {**SCHEMATIC, "noise_nv": math.hypot(4.0, 0.70)}
    lines, _ = study.hybrid_table(outcomes({"mixer": SCHEMATIC, study.HYBRID: hybrid}), RESISTANCES, LOGS)
    assert "| noise_nv of the hybrid over the schematic, sqrt(h^2 - s^2) (nV/rtHz) | 0.700 |" in lines
    assert "| gain from rf_p to the IF at 45 MHz, schematic and hybrid (dB) | 20.00 and 20.00 |" in lines


# ------------------------------------------------------------------
# CI cost
# ------------------------------------------------------------------

def test_the_runs_of_one_ci_signoff():
    # conversion again for the load fault at every corner, balanced again for the quad fault at tt
    runs = study.ci_runs(8)
    assert runs == {"conversion": 16, "balanced": 2, "twotone": 8, "static": 8, "isolation": 30, "compression": 1}
    # the same 30 samples again at each of the three cold corners
    assert study.ci_runs(8, cold=3)["isolation"] == 120


def test_the_cold_row_names_its_corners(tmp_path):
    assert study.cold_corners() == ["ff_cold_high", "ss_cold_low_rchigh", "fs_cold_high"]
    config = tmp_path / "bare.toml"
    config.write_text('[[spec]]\nname = "lo_if_isolation"\nfigure = "isolation.lo_if_db"\n')
    with pytest.raises(StudyError, match="no corners for the row lo_if_isolation_cold"):
        study.cold_corners(config)


def test_the_ci_minutes_by_hand():
    # 65 runs of 60 s on 2 cores, and 194 s more: 2144 s
    seconds = dict.fromkeys(study.ci_runs(8), 60.0)
    assert study.ci_minutes(study.ci_runs(8), seconds, 194.0) == pytest.approx(2144 / 60)


def test_a_missing_run_time_fails():
    seconds = dict.fromkeys(study.ci_runs(8), 60.0)
    seconds["static"] = None
    with pytest.raises(StudyError, match="no run time of static"):
        study.ci_minutes(study.ci_runs(8), seconds, 194.0)


def cost_outcomes(seconds_of, figures_of=None):
    """Outcomes of every cost job, seconds a run by (netlist, bench, timing, repeat)."""
    jobs = study.cost_jobs()
    found = {}
    for key, job in jobs.items():
        bench = key[1]
        figures = (figures_of or (lambda *_: None))(*key) or {name: SCHEMATIC[name]
                                                              for name in study.cost.COST_FIGURES[bench]}
        found[job] = study.Outcome(job, {1: figures} if job.samples else figures,
                                   seconds_of(*key) * max(job.samples, 1))
    return found, jobs


def even(seconds):
    return lambda netlist, bench, timing, repeat: seconds if netlist != "mixer" else 1.0


def test_the_cost_table_by_hand():
    # 155 runs of a CI sign-off at 12 s on 2 cores and 116 s more: (930 + 116) s = 17.43 minutes
    found, jobs = cost_outcomes(even(12.0))
    lines, failures = study.cost_table(found, jobs)
    assert failures == []
    assert "| all | 3.2 | 17.4 | 1.00 | 45 | 22 |" in lines
    assert "| none | 3.2 | 17.4 | 1.00 | 45 | 22 |" in lines
    assert "| conversion | step | 1/16, 3 tau | 1.0 | 12.0 | 12.0 |" in lines
    assert "| twotone | all | 1/32, 2 tau | 1.0 | 12.0 | 12.0 |" in lines
    assert "| conversion gain_db | 13.000 | +0.000 | +0.000 | +0.000 |" in lines


@pytest.mark.parametrize("seconds, passes", [(14.7, True), (14.8, False)])
def test_the_target_is_missed_just_past_22_minutes(seconds, passes):
    # 155 runs on 2 cores and 180 s more: 14.7 s a run projects 21.99 minutes, 14.8 s 22.12
    found, jobs = cost_outcomes(even(seconds))
    failures = study.cost_table(found, jobs, rest=180.0)[1]
    assert (failures == []) is passes
    if not passes:
        assert failures == ["one CI run on the hybrid with every lever would take 22.1 minutes, over the target "
                            "of 22"]


@pytest.mark.parametrize("order", [(10.0, 30.0, 20.0), (30.0, 20.0, 10.0)])
def test_the_median_of_unequal_repeats_is_taken_in_either_order(order):
    found, jobs = cost_outcomes(lambda netlist, bench, timing, repeat: order[repeat - 1] if netlist != "mixer" else 2.0)
    lines = study.cost_table(found, jobs)[0]
    assert "| isolation | none | 1/32, 3 tau | 2.0 | 20.0 | 10.0 |" in lines


def test_a_lever_that_moves_a_figure_shows_its_difference():
    def figures_of(netlist, bench, timing, repeat):
        if netlist == study.HYBRID and bench == "isolation" and timing == (16, 2):
            return {"lo_if_db": 44.8}
        return None
    found, jobs = cost_outcomes(even(10.0), figures_of)
    lines = study.cost_table(found, jobs)[0]
    assert "| isolation lo_if_db | 45.000 | +0.000 | +0.000 | -0.200 |" in lines


def test_a_run_that_failed_leaves_the_projection_unmade():
    found, jobs = cost_outcomes(even(10.0))
    job = jobs[study.HYBRID, "twotone", (32, 2), 2]
    found[job] = study.Outcome(job, error="ngspice: exit code -9")
    lines, failures = study.cost_table(found, jobs)
    assert any("twotone on mixer_hybrid" in failure and "exit code -9" in failure for failure in failures)
    assert failures[-1] == "the projection with every lever (all) could not be made"
    assert "| all | 3.2 | not run |  | 45 | 22 |" in lines


# ------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------

@pytest.mark.parametrize("coarse, passes", [(13.019, True), (12.981, True), (13.021, False), (12.979, False)])
def test_the_step_agreement_just_inside_and_past_its_limit(coarse, passes):
    assert study.step_agrees(13.0, coarse, 0.02)[0] is passes
    assert study.step_agrees(coarse, 13.0, 0.02)[0] is passes


def test_a_missing_record_or_deck_fails(tmp_path):
    with pytest.raises(StudyError, match="no transient record"):
        study.largest_step(tmp_path / "conversion.txt")
    (tmp_path / "conversion.txt").write_text("0 1\n2e-11 1\n1e-11 1\n")
    with pytest.raises(StudyError, match="does not rise"):
        study.largest_step(tmp_path / "conversion.txt")
    with pytest.raises(StudyError, match="no deck"):
        study.deck_seed(tmp_path / "run.sp")


def test_a_run_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study.common, "RUN_ROOT", tmp_path)
    job = study.Job("conversion", "tt", study.HYBRID)
    assert "no record" in study.run(job, recorded=True).error
    job.folder.mkdir()
    (job.folder / "study.json").write_text(json.dumps({"command": ["signoff", "sim"]}))
    assert "another command" in study.run(job, recorded=True).error
    (job.folder / "study.json").write_text(json.dumps({"command": job.command(), "seconds": 4.0}))
    assert "lacks its time" in study.run(job, recorded=True).error
    (job.folder / "study.json").write_text("{garbled")
    assert "no record" in study.run(job, recorded=True).error


def test_a_failed_or_silent_run_fails():
    job = study.Job("conversion", "tt", study.HYBRID)
    record = {"command": job.command(), "seconds": 5.0, "returncode": 1, "stdout": "", "stderr": "boom"}
    assert "exit 1" in study.outcome(job, record).error
    record.update(returncode=0, stdout="Not a sign-off.\n")
    assert "0 result lines" in study.outcome(job, record).error


def test_the_load_and_commit_of_a_set_of_runs():
    found = outcomes({"mixer": SCHEMATIC, study.HYBRID: SCHEMATIC})
    assert study.load_text(found) == "The machine's load was not recorded."
    assert study.judged(found) == "no recorded commit"
    for index, result in enumerate(found.values()):
        result.load, result.commit = 2.0 + index, "b8fa4a7"
    # six benches on two netlists
    assert "read 2.0 to 13.0 at the end of these runs" in study.load_text(found)
    next(iter(found.values())).load = math.nan
    assert "read 3.0 to 13.0 at the end of the 11 of 12 runs" in study.load_text(found)
    assert study.judged(found) == "b8fa4a7"
    next(iter(found.values())).commit = "942595b"
    assert study.judged(found) == "several commits (942595b, b8fa4a7)"


# ------------------------------------------------------------------
# Cores
# ------------------------------------------------------------------

@pytest.mark.parametrize("value, cores", [("", None), ("2", 2), (" 8 ", 8)])
def test_jobs_from_make(value, cores):
    assert study.common.jobs({"JOBS": value}) == cores
    assert study.common.jobs({}) is None


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_a_garbled_jobs_fails(value):
    with pytest.raises(StudyError, match="JOBS must be a whole number"):
        study.common.jobs({"JOBS": value})


def test_jobs_reach_signoff_sim(monkeypatch):
    seen = []

    def run(command, **_):
        seen.append(command)
        return subprocess.CompletedProcess(command, 0, "conversion tt: gain_db=10.0\n", "")

    monkeypatch.setenv("JOBS", "2")
    monkeypatch.setattr(study.common.subprocess, "run", run)
    study.simulate("conversion", "tt")
    assert seen[0][-2:] == ["-j", "2"]


# ------------------------------------------------------------------
# Time step and settling against the long reference
# ------------------------------------------------------------------

from pangem.study import time_step  # noqa: E402

REFERENCE_FIGURES = {"gain_db": 13.0, "supply_ma": 3.0, "iip3_dbm": 1.0, "lo_if_db": 42.0, "p1db_dbm": -8.0}
LIMITS = [(bench, name, limit, unit) for bench, rows in time_step.STEP_FIGURES.items() for name, limit, unit in rows]


@pytest.mark.parametrize("bench, name, limit, unit", LIMITS)
@pytest.mark.parametrize("share, passes", [(0.95, True), (1.05, False)])
def test_each_figure_just_inside_and_past_its_limit_in_both_orders(bench, name, limit, unit, share, passes):
    reference = REFERENCE_FIGURES[name]
    other = reference * (1 + share * limit / 100) if unit == "%" else reference + share * limit
    assert time_step.agrees(unit, reference, other, limit)[0] is passes
    assert time_step.agrees(unit, other, reference, limit)[0] is passes


@pytest.mark.parametrize("reference", [0.0, -3.0, math.nan])
def test_a_percentage_of_no_current_fails(reference):
    with pytest.raises(StudyError, match="cannot scale"):
        time_step.percent_agrees(reference, 3.0, 0.1)


def gaps_with(states, bench="conversion", others="agrees"):
    """Differences of every candidate, agreeing, differing or missing by setting for one bench."""
    gaps = {}
    for corner in time_step.STEP_CORNERS:
        for each, name, limit, _ in LIMITS:
            for setting in time_step.CANDIDATES:
                state = states.get(setting, "agrees") if each == bench else others
                gaps[corner, each, name, setting] = None if state == "open" else (state == "agrees", 0.0)
    return gaps


@pytest.mark.parametrize("states, chosen, provisional", [
    ({}, (16, 2), []),
    ({(16, 2): "differs"}, (16, 3), []),
    ({(16, 2): "differs", (16, 3): "differs"}, (32, 2), []),
    ({(16, 2): "differs", (16, 3): "differs", (32, 2): "differs"}, (32, 3), []),
    ({(16, 2): "open", (16, 3): "differs"}, (32, 2), [(16, 2)]),
    ({setting: "differs" for setting in time_step.CANDIDATES}, None, []),
])
def test_the_cheapest_candidate_that_agrees_is_chosen(states, chosen, provisional):
    assert time_step.choice(gaps_with(states), "conversion") == (chosen, provisional)


@pytest.mark.parametrize("others", ["differs", "open"])
def test_each_bench_is_chosen_from_its_own_figures(others):
    gaps = gaps_with({(16, 2): "differs"}, "twotone", others)
    assert time_step.choice(gaps, "twotone") == ((16, 3), [])
    assert time_step.choice(gaps_with({(16, 2): "differs"}, "conversion"), "twotone") == ((16, 2), [])
    if others == "differs":
        assert time_step.choice(gaps, "conversion") == (None, [])


def test_the_order_starts_with_the_longest_reference_and_holds_every_job_once():
    jobs = time_step.step_jobs()
    ordered = time_step.step_order(jobs)
    assert len(ordered) == len(set(ordered)) == len(jobs) == 150
    assert [job.bench for job in ordered[:4]] == ["compression"] * 3 + ["twotone"]
    assert [job.tag for job in ordered[:15]] == ["step64.settle30"] * 15
    assert {job.netlist for job in ordered[:75]} == {study.HYBRID}
    assert ordered[-1].netlist == "mixer" and ordered[-1].bench == "isolation" and ordered[-1].tag == "step32.settle3"


def test_only_the_hybrid_compression_reference_runs_with_longer_time_outs():
    patient = [key for key, job in time_step.step_jobs().items() if isinstance(job, time_step.PatientJob)]
    assert sorted(patient) == sorted((study.HYBRID, corner, "compression", time_step.REFERENCE)
                                     for corner in time_step.STEP_CORNERS)
    job = time_step.step_job(study.HYBRID, "tt", "compression", time_step.REFERENCE)
    assert job.command()[2] == str(time_step.PATIENT_CONFIG) and job != study.Job(*vars(job).values())


def test_a_job_asks_for_its_step_and_settling():
    command = time_step.step_job(study.HYBRID, "tt", "isolation", (16, 2)).command()
    assert command[command.index("--samples") + 1] == "2"
    at = [command[index + 1] for index, word in enumerate(command) if word == "--at"]
    assert at == ["tstep=6.90608e-11", "settle_constants=2"]


def write_run(job, setting, tau=100e-9, seed=1, step=None, settle=None):
    """A run folder with a record at the setting's step, the deck's settling and a deck with its seed."""
    step = step or time_step.time_step(setting)
    period = time_step.IF_PERIOD
    settle = settle or math.ceil(setting[1] * tau / period) * period
    names = [f"{job.corner}_sample_1", f"{job.corner}_sample_2"] if job.samples else [job.corner]
    for name in names:
        folder = job.folder / "spec" / job.bench / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.option seed={seed} reltol=1e-4\n" if job.samples else "* run\n")
        (folder / "settle.txt").write_text(f"{tau:.6e} {settle:.6e}\n")
        (folder / f"{job.bench}.txt").write_text("".join(f"{index * step:.6e} 0.0\n" for index in range(5)))
    return job.folder / "spec" / job.bench / names[0]


def step_outcomes(tmp_path, monkeypatch, figures_of, missing=(), runs=None):
    """Outcomes of every job, with the post's figures given by (corner, bench, setting)."""
    monkeypatch.setattr(study.common, "RUN_ROOT", tmp_path)
    jobs = time_step.step_jobs()
    by_folder, found = {}, {}
    for key, job in jobs.items():
        if key in missing:
            found[job] = study.Outcome(job, error="no record")
            continue
        by_folder[str(write_run(job, key[3], **(runs or {}).get(key, {})))] = figures_of(*key)
        found[job] = study.Outcome(job, None, 20.0 * max(job.samples, 1))
    monkeypatch.setattr(analysis, "BENCHES", {bench: lambda folder: by_folder[str(folder)]
                                              for bench in time_step.STEP_FIGURES})
    return found, jobs


def close(moved=None, by=0.0, drift=0.5):
    """Figures of every run, the figure moved by (corner, bench, name, setting) changed by an amount on the hybrid."""
    def figures_of(netlist, corner, bench, setting):
        values = {name: REFERENCE_FIGURES[name] for name, _, _ in time_step.STEP_FIGURES[bench]}
        for name in values:
            if netlist == study.HYBRID and (corner, bench, name, setting) == moved:
                values[name] += by
        return {**values, "drift_ratio": drift}
    return figures_of


def chosen(lines, bench):
    """The choice of a bench on the hybrid and on the schematic, from the choice table."""
    row = next(line for line in lines if line.startswith(f"| {bench} |"))
    return [cell.strip() for cell in row.strip("|").split("|")][1:]


def test_the_table_chooses_the_coarsest_step_and_fewest_constants_where_all_agree(tmp_path, monkeypatch):
    found, jobs = step_outcomes(tmp_path, monkeypatch, close())
    lines, failures = time_step.step_table(found, jobs)
    assert failures == []
    assert "| tt | conversion | gain_db | 13.000 | 0.02 | +0.000 | +0.000 | +0.000 | +0.000 |" in lines
    assert "| tt | balanced | gain_db | 13.000 | 0.02 | +0.000 | +0.000 | +0.000 | +0.000 |" in lines
    assert "| hybrid | isolation | tt | 20 | 20 | 20 | 20 | 20 |" in lines
    assert "| schematic | compression | ss_cold_low_rchigh | 20 | 20 | 20 | 20 | 20 |" in lines
    for bench in time_step.STEP_FIGURES:
        assert chosen(lines, bench) == ["1/16, 2 tau", "1/16, 2 tau"]


@pytest.mark.parametrize("bench, name, by", [("conversion", "gain_db", 0.021), ("conversion", "gain_db", -0.021),
                                             ("conversion", "supply_ma", 3.0 * 0.00101),
                                             ("balanced", "gain_db", 0.021), ("twotone", "iip3_dbm", -0.101),
                                             ("isolation", "lo_if_db", 0.101), ("compression", "p1db_dbm", 0.101)])
def test_a_figure_just_past_its_limit_moves_only_its_bench_on(tmp_path, monkeypatch, bench, name, by):
    found, jobs = step_outcomes(tmp_path, monkeypatch, close(("ss_cold_low_rchigh", bench, name, (16, 2)), by))
    lines, failures = time_step.step_table(found, jobs)
    assert len(failures) == 1 and failures[0].startswith(f"hybrid: {bench} {name} at ss_cold_low_rchigh moves")
    assert sum("(over)" in line for line in lines if line.startswith(f"| ss_cold_low_rchigh | {bench} | {name} |")) == 1
    assert chosen(lines, bench) == ["1/16, 3 tau", "1/16, 2 tau"]
    others = [each for each in time_step.STEP_FIGURES if each != bench]
    assert all(chosen(lines, each) == ["1/16, 2 tau", "1/16, 2 tau"] for each in others)


def test_a_reference_moved_just_past_a_limit_fails_every_candidate(tmp_path, monkeypatch):
    found, jobs = step_outcomes(tmp_path, monkeypatch,
                                close(("tt", "balanced", "gain_db", time_step.REFERENCE), 0.021))
    lines, failures = time_step.step_table(found, jobs)
    assert len(failures) == 5 and failures[-1] == "hybrid: no candidate agrees with the reference for balanced"
    assert chosen(lines, "balanced") == ["none agrees", "1/16, 2 tau"]


@pytest.mark.parametrize("drift, passes", [(1.0, True), (1.01, False)])
def test_a_run_with_drift_left_over_its_tolerance_fails(tmp_path, monkeypatch, drift, passes):
    found, jobs = step_outcomes(tmp_path, monkeypatch, close(drift=drift))
    lines, failures = time_step.step_table(found, jobs)
    assert (failures == []) is passes
    if not passes:
        assert "drift ratio of 1.010, over 1" in failures[0]
        assert chosen(lines, "conversion") == ["none agrees", "none agrees"]


@pytest.mark.parametrize("run, says", [
    ({"step": time_step.time_step((32, 2))}, "where 6.906e-11 s was asked"),
    ({"settle": 3 * time_step.IF_PERIOD}, "settled 0.67 time constants where 2 were asked"),
    ({"seed": 7}, "ran seeds 1 and 7"),
])
def test_a_step_settling_or_seed_that_did_not_take_fails(tmp_path, monkeypatch, run, says):
    key = (study.HYBRID, "tt", "isolation", (16, 2))
    found, jobs = step_outcomes(tmp_path, monkeypatch, close(), runs={key: run})
    lines, failures = time_step.step_table(found, jobs)
    assert len(failures) == 1 and says in failures[0]
    assert sum(line.startswith("| tt | isolation | lo_if_db | 42.000 | 0.1 | fails |") for line in lines) == 1


def test_a_missing_reference_leaves_the_choice_provisional(tmp_path, monkeypatch):
    missing = {(study.HYBRID, "ff_cold_high", "compression", time_step.REFERENCE)}
    moved = ("tt", "compression", "p1db_dbm", (16, 2))
    found, jobs = step_outcomes(tmp_path, monkeypatch, close(moved, 0.5), missing)
    lines, failures = time_step.step_table(found, jobs)
    assert "| ff_cold_high | compression | p1db_dbm | not run | 0.1 | not run | not run | not run | not run |" in lines
    assert "| hybrid | compression | ff_cold_high | not run | 20 | 20 | 20 | 20 |" in lines
    assert failures[0] == "hybrid: no record of compression at ff_cold_high (1/64, 30 tau)"
    assert failures[-1] == "hybrid: the choice for compression is undecided, because some runs are missing"
    assert chosen(lines, "compression") == ["undecided", "1/16, 2 tau"]
    assert chosen(lines, "twotone") == ["1/16, 2 tau", "1/16, 2 tau"]


def test_the_post_reads_a_run_folder_and_its_refusal_is_a_study_error(monkeypatch):
    seen = []

    def post(folder):
        seen.append(folder)
        raise AnalysisError("the windows start too early")

    monkeypatch.setattr(analysis, "BENCHES", {"conversion": post})
    with pytest.raises(StudyError, match="conversion in folder: the windows start too early"):
        time_step.read_run("conversion", "folder")
    assert seen == ["folder"]


@pytest.mark.parametrize("text", [None, "1e-7\n", "1e-7 late\n", "0 3e-7\n"])
def test_a_missing_or_garbled_settling_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "settle.txt").write_text(text)
    with pytest.raises(StudyError):
        time_step.settled_constants(tmp_path, 3)


def test_a_run_that_left_no_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study.common, "RUN_ROOT", tmp_path)
    job = time_step.step_job(study.HYBRID, "tt", "conversion", (32, 3))
    folder = write_run(job, (32, 3))
    (folder / "conversion.txt").unlink()
    with pytest.raises(StudyError, match="left no record"):
        time_step.step_run(study.Outcome(job, None, 20.0), (32, 3))
    with pytest.raises(StudyError, match="did not run"):
        time_step.step_run(study.Outcome(job), (32, 3))


@pytest.mark.parametrize("post, read", [(True, True), (False, False)])
def test_only_a_failed_run_whose_post_ran_is_read_again(tmp_path, monkeypatch, post, read):
    monkeypatch.setattr(study.common, "RUN_ROOT", tmp_path)
    monkeypatch.setattr(analysis, "BENCHES", {"isolation": lambda folder: {"lo_if_db": 42.0, "drift_ratio": 0.5}})
    job = time_step.step_job(study.HYBRID, "tt", "isolation", (16, 2))
    folder = write_run(job, (16, 2))
    if post:
        (folder / "post.log").write_text("error: the windows start at 222.2 ns, before 3 bias time constants\n")
    result = study.Outcome(job, seconds=20.0, error="ngspice had not finished after 30 minutes")
    if read:
        assert time_step.step_run(result, (16, 2))[0]["lo_if_db"] == 42.0
    else:
        with pytest.raises(StudyError, match="did not finish: ngspice had not finished"):
            time_step.step_run(result, (16, 2))


def test_a_run_cut_short_shows_as_failed_in_the_run_times(tmp_path, monkeypatch):
    found, jobs = step_outcomes(tmp_path, monkeypatch, close())
    job = jobs[study.HYBRID, "ss_cold_low_rchigh", "compression", time_step.REFERENCE]
    found[job] = study.Outcome(job, seconds=1798.0, error="ngspice: exit code -9")
    lines, failures = time_step.step_table(found, jobs)
    assert "| hybrid | compression | ss_cold_low_rchigh | failed | 20 | 20 | 20 | 20 |" in lines
    assert "compression at ss_cold_low_rchigh did not finish: ngspice: exit code -9" in failures[0]


@pytest.mark.parametrize("error, post, runs_again", [
    ("no record", False, True),
    ("signoff sim compression on mixer_hybrid at tt failed (exit 1): ngspice: exit code -15", False, True),
    ("signoff sim compression on mixer_hybrid at tt failed (exit 1): the windows start too early", True, False),
    ("", True, False),
])
def test_missing_runs_only_a_job_without_a_run_to_its_post(tmp_path, monkeypatch, error, post, runs_again):
    monkeypatch.setattr(study.common, "RUN_ROOT", tmp_path)
    job = time_step.step_job(study.HYBRID, "tt", "compression", time_step.REFERENCE)
    folder = write_run(job, time_step.REFERENCE)
    if post:
        (folder / "post.log").write_text("p1db_dbm = -8.7\n")
    calls = []

    def run(each, recorded=False):
        calls.append(recorded)
        if recorded:
            seconds = math.nan if error == "no record" else 1800.0
            return study.Outcome(each, None, seconds, error=error)
        return study.Outcome(each, None, 2400.0)

    monkeypatch.setattr(time_step, "run", run)
    result = time_step.run_missing(job)
    assert calls == ([True, False] if runs_again else [True])
    assert result.seconds == (2400.0 if runs_again else 1800.0)


# ------------------------------------------------------------------
# The drawn mixer's extracted netlist
# ------------------------------------------------------------------

def drawn_outcomes(seconds_of, figures_of=lambda name, bench: {}):
    jobs = study.extracted.extracted_jobs()
    found = {}
    for (name, bench), job in jobs.items():
        figures = {key: SCHEMATIC[key] for key in study.cost.COST_FIGURES[bench]} | figures_of(name, bench)
        found[job] = study.Outcome(job, {1: figures} if job.samples else figures,
                                   seconds_of(name, bench) * max(job.samples, 1))
    return found, jobs


def test_the_drawn_mixer_runs_extracted_and_the_schematic_beside_it():
    jobs = study.extracted.extracted_jobs()
    drawn = jobs["extracted", "conversion"].command()
    assert "--schematic" not in drawn and drawn[drawn.index("mixer_layout=build/gds/mixer.gds") - 1] == "-D"
    assert "--schematic" in jobs["schematic", "conversion"].command()
    assert jobs["extracted", "isolation"].samples == 2


@pytest.mark.parametrize("seconds, passes", [(33.3, True), (33.4, False)])
def test_the_drawn_mixer_over_the_budget_fails(seconds, passes):
    # 155 runs on 2 cores and 116 s more fill 45 minutes at (2700 - 116) x 2 / 155 = 33.34 s a run
    found, jobs = drawn_outcomes(lambda name, bench: seconds if name == "extracted" else 1.0)
    failures = study.extracted.extracted_table(found, jobs, rest=116.0)[1]
    assert (failures == []) is passes
    if not passes:
        assert failures == ["one CI run on the extracted netlist would take 45.1 minutes, over the 45-minute "
                            "budget"]


def test_the_drawn_mixer_table_by_hand():
    found, jobs = drawn_outcomes(lambda name, bench: 20.0 if name == "extracted" else 2.0,
                                 lambda name, bench: {"gain_db": 12.5} if name == "extracted" else {})
    lines, failures = study.extracted.extracted_table(found, jobs, rest=116.0)
    assert "| conversion | gain_db | 13.000 | 12.500 | -0.500 | 2.0 | 20.0 | 10.0 |" in lines
    assert "| conversion | supply_ma | 3.000 | 3.000 | +0.000 |  |  |  |" in lines
    # 155 runs of 20 s on 2 cores and 116 s: 27.77 minutes
    assert "| extracted | 27.8 | 45 | 60 |" in lines and failures == []


def test_a_drawn_run_that_failed_is_listed():
    found, jobs = drawn_outcomes(lambda name, bench: 2.0)
    job = jobs["extracted", "twotone"]
    found[job] = study.Outcome(job, error="ngspice: exit code -9")
    lines, failures = study.extracted.extracted_table(found, jobs)
    assert failures[0] == "twotone on the extracted netlist: ngspice: exit code -9"
    assert failures[-1] == "extracted: no run time of twotone"
    assert "| extracted | not run | 45 | 60 |" in lines
