# ==================================================================
# time_step.py  Time step and settling of the transient benches
# ==================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import analysis
from ..design import IF_PERIOD, SECOND_TONE
from .common import (CONFIG, CORES, RUN_ROOT, Job, StudyError, figure, jobs as cores_from_make, judged,
                     load_text, run, run_folders, write_report)
from .hybrid import HYBRID, HYBRID_NOTE, ISOLATION_SAMPLES, write_hybrid

# a setting is (steps per 905 MHz period, bias time constants of settling)
REFERENCE      = (64, 30)
CANDIDATES     = ((16, 2), (16, 3), (32, 2), (32, 3))      # cheapest first
FINE_STEP      = 1 / (REFERENCE[0] * SECOND_TONE)
COARSE_STEP    = 1 / (CANDIDATES[0][0] * SECOND_TONE)
STEP_CORNERS   = ("tt", "ff_cold_high", "ss_cold_low_rchigh")
STEP_NETLISTS  = {HYBRID: "hybrid", "mixer": "schematic"}
STEP_FIGURES   = {
    "conversion":  (("gain_db", 0.02, "dB"), ("supply_ma", 0.1, "%")),
    "balanced":    (("gain_db", 0.02, "dB"),),
    "twotone":     (("iip3_dbm", 0.1, "dB"),),
    "isolation":   (("lo_if_db", 0.1, "dB"),),
    "compression": (("p1db_dbm", 0.1, "dB"),),
}
DRIFT_RATIO    = 1.0
PATIENCE       = 3                # multiplies every signoff time-out
PATIENT_CONFIG = RUN_ROOT / "time_step.toml"


class NotRun(StudyError):
    pass


def time_step(setting):
    return 1 / (setting[0] * SECOND_TONE)


def setting_name(setting):
    return f"1/{setting[0]}, {setting[1]} tau"


# ------------------------------------------------------------------
# Jobs and their order
# ------------------------------------------------------------------

@dataclass(frozen=True)
class PatientJob(Job):
    """A job run under the study's own configuration, which lengthens signoff's time-outs."""

    def command(self, config=None):
        return super().command(config or str(PATIENT_CONFIG))


def write_patient_config():
    PATIENT_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    PATIENT_CONFIG.write_text(f'include = ["{CONFIG}"]\npatience = {PATIENCE}\n')


def step_job(netlist, corner, bench, setting):
    samples = ISOLATION_SAMPLES if bench == "isolation" else 0
    at = (f"tstep={time_step(setting):.6g}", f"settle_constants={setting[1]}")
    # Seven levels at the reference run past signoff's 30 minute time-out on the hybrid.
    kind = PatientJob if (netlist, bench, setting) == (HYBRID, "compression", REFERENCE) else Job
    return kind(bench, corner, netlist, at, samples, f"step{setting[0]}.settle{setting[1]}")


def step_jobs():
    return {(netlist, corner, bench, setting): step_job(netlist, corner, bench, setting)
            for netlist in STEP_NETLISTS for corner in STEP_CORNERS for bench in STEP_FIGURES
            for setting in (REFERENCE, *CANDIDATES)}


def step_order(jobs):
    """The hybrid before the schematic, references before candidates, and the longest bench first."""
    longest = ("compression", "twotone", "conversion", "balanced", "isolation")

    def rank(key):
        netlist, corner, bench, setting = key
        candidate = CANDIDATES.index(setting) if setting in CANDIDATES else -1
        return netlist != HYBRID, candidate >= 0, longest.index(bench), candidate, STEP_CORNERS.index(corner)

    return [jobs[key] for key in sorted(jobs, key=rank)]


def run_missing(job):
    """A job's recorded run, or a new one where the record is missing or never reached the post."""
    result = run(job, recorded=True)
    return run(job) if not finished(result) else result


def run_in_order(ordered, mode="run"):
    """Every job, at most JOBS (else CORES) at once, started in the given order.

    mode "recorded" reads every job's record, and "missing" runs only the jobs whose record is
    missing or did not reach the post.
    """
    cores = cores_from_make() or CORES
    each = {"run": run, "recorded": lambda job: run(job, True), "missing": run_missing}[mode]
    with ThreadPoolExecutor(max_workers=cores) as pool:
        return dict(zip(ordered, pool.map(each, ordered)))


# ------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------

def step_agrees(fine, coarse, limit):
    gap = coarse - fine
    return abs(gap) <= limit, gap


def percent_agrees(fine, coarse, limit):
    if not fine > 0:
        raise StudyError(f"a reference of {fine} cannot scale a percentage")
    gap = 100 * (coarse - fine) / fine
    return abs(gap) <= limit, gap


def agrees(unit, fine, coarse, limit):
    return percent_agrees(fine, coarse, limit) if unit == "%" else step_agrees(fine, coarse, limit)


def deck_seed(deck):
    """The seed of a run's deck, or None where the run has no mismatch."""
    deck = Path(deck)
    if not deck.is_file():
        raise StudyError(f"{deck}: the run left no deck")
    seeds = re.findall(r"^\.option\b.*\bseed=(\d+)", deck.read_text(errors="replace"), re.M | re.I)
    return int(seeds[-1]) if seeds else None


def largest_step(record):
    """The longest time step of a transient record that wrdata wrote."""
    record = Path(record)
    try:
        time_column = np.loadtxt(record, ndmin=2)[:, 0]
    except (OSError, ValueError, IndexError) as error:
        raise StudyError(f"{record}: no transient record ({error})") from None
    if time_column.size < 2 or np.any(np.diff(time_column) <= 0):
        raise StudyError(f"{record}: the time column does not rise")
    return float(np.max(np.diff(time_column)))


def settled_constants(folder, constants):
    """Check that the deck settled for the asked time constants, rounded up to whole IF periods."""
    try:
        tau, settle = analysis.read_settling(folder)
    except analysis.AnalysisError as error:
        raise StudyError(str(error)) from None
    if settle < constants * tau * (1 - 1e-9) or settle - IF_PERIOD >= constants * tau:
        raise StudyError(f"{folder}: the deck settled {settle / tau:.2f} time constants where {constants} "
                         f"were asked")
    return settle / tau


def read_run(bench, folder):
    """Figures of one run folder from the bench's own post."""
    try:
        return analysis.BENCHES[bench](folder)
    except analysis.AnalysisError as error:
        raise StudyError(f"{bench} in {folder}: {error}") from None


def finished(result):
    """Whether signoff ran a job to its post, which it fails where the post refused the windows."""
    if not math.isfinite(result.seconds):
        return False
    try:
        folder = run_folders(result.job)[1 if result.job.samples else None]
    except StudyError:
        return False
    return not result.error or (folder / "post.log").is_file()


def step_run(result, setting):
    """Figures, seed and seconds of one job's run (sample 1 where it has samples), every check passed."""
    job = result.job
    if not math.isfinite(result.seconds):
        raise NotRun(result.error or f"{job.bench} at {job.corner} did not run")
    folder = run_folders(job)[1 if job.samples else None]
    # signoff fails every run whose post refused the windows, and those are read again here. A run
    # whose post never ran did not finish, and a compression run cut short still leaves its first levels.
    if result.error and not (folder / "post.log").is_file():
        raise StudyError(f"{job.bench} at {job.corner} did not finish: {result.error}")
    records = sorted(folder.glob(f"{job.bench}*.txt"))
    if not records:
        raise StudyError(f"{folder}: the run left no record")
    for record in records:
        step = largest_step(record)
        if not math.isclose(step, time_step(setting), rel_tol=1e-3):
            raise StudyError(f"{job.bench} at {job.corner} stepped {step:.4g} s in {record.name} where "
                             f"{time_step(setting):.4g} s was asked")
    settled_constants(folder, setting[1])
    figures = read_run(job.bench, folder)
    drift = figure(figures, "drift_ratio", f"{job.bench} at {job.corner}")
    if drift > DRIFT_RATIO:
        raise StudyError(f"{job.bench} at {job.corner} ({setting_name(setting)}) leaves a drift ratio of "
                         f"{drift:.3f}, over {DRIFT_RATIO:g}")
    return figures, deck_seed(folder / "run.sp"), result.per_run


# ------------------------------------------------------------------
# Table and choice
# ------------------------------------------------------------------

def compare(outcomes, jobs, netlist):
    """Differences of every candidate from the reference on one netlist, by (corner, bench, figure, setting).

    A difference is None where either run is missing or the reference failed its checks, and a
    candidate run that failed its checks differs.
    """
    runs, failed, missing, failures = {}, set(), [], []
    for (name, *key), job in jobs.items():
        if name != netlist:
            continue
        try:
            runs[tuple(key)] = step_run(outcomes[job], key[2])
        except NotRun:
            missing.append(f"{key[1]} at {key[0]} ({setting_name(key[2])})")
        except StudyError as error:
            failed.add(tuple(key))
            failures.append(f"{STEP_NETLISTS[netlist]}: {error}")
    gaps, references = {}, {}
    for corner in STEP_CORNERS:
        for bench, rows in STEP_FIGURES.items():
            reference = runs.get((corner, bench, REFERENCE))
            for name, limit, unit in rows:
                references[corner, bench, name] = None
                if reference:
                    references[corner, bench, name] = figure(reference[0], name, f"{bench} at {corner}")
                for setting in CANDIDATES:
                    key = (corner, bench, name, setting)
                    gaps[key] = None
                    candidate = runs.get((corner, bench, setting))
                    if (corner, bench, setting) in failed:
                        gaps[key] = (False, math.nan)
                        continue
                    if not reference or not candidate:
                        continue
                    if candidate[1] != reference[1]:
                        failures.append(f"{STEP_NETLISTS[netlist]}: {bench} at {corner} ran seeds {reference[1]} "
                                        f"and {candidate[1]} at {setting_name(REFERENCE)} and {setting_name(setting)}")
                        gaps[key] = (False, math.nan)
                        continue
                    value = figure(candidate[0], name, f"{bench} at {corner}")
                    gaps[key] = agrees(unit, references[corner, bench, name], value, limit)
    if missing:
        failures.insert(0, f"{STEP_NETLISTS[netlist]}: no record of {'; '.join(missing)}")
    return references, gaps, failures


def standing(gaps, bench, setting):
    """"agrees", "differs" or "open" (some comparison missing, none failed) for one bench's candidate."""
    found = [gap for key, gap in gaps.items() if key[1] == bench and key[3] == setting]
    if any(gap is not None and not gap[0] for gap in found):
        return "differs"
    return "open" if any(gap is None for gap in found) else "agrees"


def choice(gaps, bench):
    """The cheapest candidate that agrees for a bench at every corner, and the cheaper ones still open."""
    open_before = []
    for setting in CANDIDATES:
        state = standing(gaps, bench, setting)
        if state == "agrees":
            return setting, open_before
        if state == "open":
            open_before.append(setting)
    return None, open_before


def cell(gap, unit):
    if gap is None:
        return "not run"
    if math.isnan(gap[1]):
        return "fails"
    return f"{gap[1]:+.3f}{' %' if unit == '%' else ''}" + ("" if gap[0] else " (over)")


def difference_table(references, gaps, netlist, number):
    lines = [f"## {number}. Differences on the {STEP_NETLISTS[netlist]}", "",
             f"Each candidate below is the difference of a figure on the {STEP_NETLISTS[netlist]} from the "
             f"reference run at {setting_name(REFERENCE)} at the same corner. Gain, IIP3, isolation and P1dB are "
             "in dB and the supply current is in percent.", "",
             "| Corner | bench | figure | reference | limit | " + " | ".join(map(setting_name, CANDIDATES)) + " |",
             "|---|---|---|---|---|" + "---|" * len(CANDIDATES)]
    for corner in STEP_CORNERS:
        for bench, rows in STEP_FIGURES.items():
            for name, limit, unit in rows:
                reference = references[corner, bench, name]
                shown = "not run" if reference is None else f"{reference:.3f}"
                lines.append(f"| {corner} | {bench} | {name} | {shown} | {limit:g}{' %' if unit == '%' else ''} | "
                             + " | ".join(cell(gaps[corner, bench, name, setting], unit) for setting in CANDIDATES)
                             + " |")
    return lines


def time_table(outcomes, jobs, number):
    settings = (REFERENCE, *CANDIDATES)
    lines = [f"## {number}. Run time", "",
             "The seconds below are per run (per sample for isolation), one core each, and include runs whose "
             "post refused the windows. A run that did not reach its post is marked failed. " + load_text(outcomes), "",
             "| Netlist | bench | corner | " + " | ".join(map(setting_name, settings)) + " |",
             "|---|---|---|" + "---|" * len(settings)]
    for netlist, title in STEP_NETLISTS.items():
        for bench in STEP_FIGURES:
            for corner in STEP_CORNERS:
                seconds = []
                for setting in settings:
                    result = outcomes[jobs[netlist, corner, bench, setting]]
                    ran = math.isfinite(result.seconds)
                    seconds.append(f"{result.per_run:.0f}" if finished(result) else "failed" if ran else "not run")
                lines.append(f"| {title} | {bench} | {corner} | " + " | ".join(seconds) + " |")
    return lines


def chosen_text(chosen, open_before):
    if chosen is None:
        return "undecided" if open_before else "none agrees"
    text = setting_name(chosen)
    return text + (" (provisional)" if open_before else "")


def choice_table(choices, number):
    """The chosen setting of every bench on each netlist, with the failures that a choice leaves."""
    lines = [f"## {number}. Choice", "",
             "Candidates are taken cheapest first, bench by bench, and the first that agrees with the reference "
             "in every figure of the bench at every corner is chosen. A choice is provisional where a cheaper "
             "candidate did not run in full, and undecided where no candidate that ran in full agrees and some "
             "did not run.", "",
             "| Bench | " + " | ".join(STEP_NETLISTS.values()) + " |",
             "|---|" + "---|" * len(STEP_NETLISTS)]
    failures = []
    for bench in STEP_FIGURES:
        lines.append(f"| {bench} | " + " | ".join(chosen_text(*choices[netlist, bench]) for netlist in STEP_NETLISTS)
                     + " |")
        for netlist, title in STEP_NETLISTS.items():
            chosen, open_before = choices[netlist, bench]
            if chosen is None and open_before:
                failures.append(f"{title}: the choice for {bench} is undecided, because some runs are missing")
            elif chosen is None:
                failures.append(f"{title}: no candidate agrees with the reference for {bench}")
    return lines, failures


def step_table(outcomes, jobs):
    sections, failures, choices = [], [], {}
    for number, netlist in enumerate(STEP_NETLISTS, 2):
        references, gaps, missed = compare(outcomes, jobs, netlist)
        failures += missed
        for (corner, bench, name, setting), gap in gaps.items():
            if gap is not None and not gap[0] and not math.isnan(gap[1]):
                failures.append(f"{STEP_NETLISTS[netlist]}: {bench} {name} at {corner} moves {gap[1]:+.3f} at "
                                f"{setting_name(setting)}")
        for bench in STEP_FIGURES:
            choices[netlist, bench] = choice(gaps, bench)
        sections += difference_table(references, gaps, netlist, number) + [""]
    number = len(STEP_NETLISTS) + 2
    sections += time_table(outcomes, jobs, number) + [""]
    lines, missed = choice_table(choices, number + 1)
    return sections + lines, failures + missed


def step_study(mode="run"):
    if mode != "recorded":
        write_hybrid()
        write_patient_config()
    jobs = step_jobs()
    outcomes = run_in_order(step_order(jobs), mode)
    command = "python -m pangem.study time-step" + ("" if mode == "run" else f" --{mode}")
    table, failures = step_table(outcomes, jobs)
    limits = ", ".join(f"{bench} {name} ({limit:g} {unit})" for bench, rows in STEP_FIGURES.items()
                       for name, limit, unit in rows)
    write_report("time_step", "Time step and settling of the transient benches", command, table, failures, [
        HYBRID_NOTE, "",
        f"Every bench ran on the hybrid and on the schematic at {', '.join(STEP_CORNERS)}, once at the reference "
        f"of 1/{REFERENCE[0]} of the 905 MHz period ({FINE_STEP * 1e12:.2f} ps) and {REFERENCE[1]} bias time "
        "constants, and once at each candidate. The step and the settling are set with `signoff sim --at "
        "tstep=... --at settle_constants=...`, and every run is checked for the longest step of its records "
        "and the settling of its deck. A candidate must agree with the reference within these limits: "
        f"{limits}.", "",
        "The figures are read again from each run's records by the bench's own post, which accepts windows "
        "after 2 time constants or more and judges the drift left after them tone by tone. "
        f"Every run must leave a drift ratio of at most {DRIFT_RATIO:g}. signoff sim takes no single sample, "
        f"so isolation ran {ISOLATION_SAMPLES} samples and sample 1 is compared, with the same seed in every "
        "run.", "",
        "The seven levels of a compression reference on the hybrid run past signoff's 30-minute time-out, so "
        f"those three runs use {PATIENT_CONFIG}, which includes {CONFIG} and sets patience {PATIENCE}. A run "
        "that signoff failed is read again only where its post ran. With --missing, only the runs whose "
        "record is missing or never reached its post run again, and the rest are read from their records."],
        judged(outcomes))
    return failures
