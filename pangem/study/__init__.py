# ==================================================================
# __init__.py  Studies of the mixer, each leaving a report
# ==================================================================

from . import analytic, cold, common, cost, extracted, fill, hybrid, losweep, schematic, settling, swap, time_step
from .analytic import (FULL_CONFIG, FULL_POINTS, GAIN_FIGURES, LOAD_FIGURES, WINDOW_DB, analytic_gain_db,
                       analytic_table, in_window, largest_load, loads, source_path_ohm)
from .cold import COLD_CORNERS, ESTIMATE_DB, cold_table, leak_estimate_db, percentile_exceeded
from .common import (CONFIG, CORES, RUN_ROOT, SAMPLES, Job, Outcome, StudyError, commit, configuration,
                     corner_table, distinct_points, figure, judged, label, load_text, log_figures, outcome, parse,
                     per_run, point, row_limit, run, run_all, run_figures, run_folders, sample_figures,
                     seconds_text, simulate, spec_rows, take, with_commit, write, write_report)
from .cost import REST_SECONDS, TARGET_MINUTES, VARIANTS, Variant, cost_jobs, cost_study, cost_table
from .hybrid import (BOLTZMANN, BUDGET_MINUTES, CI_CORES, DRAWN_SOURCE_RATIO, GAIN_DB, GAIN_FAULTS, GATE_NETS,
                     HYBRID, HYBRID_FIGURES, HYBRID_NOTE, ISOLATION_SAMPLES, NOISE_PCT, SOURCE_NETS,
                     SUPPLY_PCT, added_noise, ci_minutes, ci_runs, cold_corners,
                     element_noise_nv, hybrid_jobs, hybrid_study, hybrid_table, layout_resistances, noise_gain_db,
                     noise_list, noise_logs, simulated_hybrid, source_ratio, thermal_noise_nv, within_db,
                     within_percent, write_hybrid)
from .losweep import LO_AMPLITUDES, REFERENCE_SWEEP, losweep_table, trend
from .schematic import SCHEMATIC_FIGURES, SCHEMATIC_TARGETS, schematic_table
from .settling import DR5_CORNERS, DR5_IIP3_DB, DR5_SLOPE, DRIFT_ERROR_PCT, LONG_SETTLING, settling_table
from .swap import EXPECTED_SIGNS, SIGN_TOLERANCE_DEG, sign, swap_post, swap_table
from .time_step import (COARSE_STEP, FINE_STEP, STEP_CORNERS, STEP_FIGURES, deck_seed, largest_step, step_agrees,
                        step_jobs, step_run, step_study, step_table)
