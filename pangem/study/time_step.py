# ==================================================================
# time_step.py  Time step of the transient benches
# ==================================================================
import math
import re
from pathlib import Path

import numpy as np

from ..design import SECOND_TONE
from .common import Job, StudyError, figure, judged, load_text, run_all, run_folders, seconds_text, write_report
from .hybrid import HYBRID, HYBRID_NOTE, ISOLATION_SAMPLES, write_hybrid

FINE_STEP    = 1 / (64 * SECOND_TONE)
COARSE_STEP  = 1 / (32 * SECOND_TONE)
STEP_CORNERS = ("tt", "ff_cold_high", "ss_cold_low_rchigh")
STEP_FIGURES = {"conversion": ("gain_db", 0.02), "twotone": ("iip3_dbm", 0.2), "isolation": ("lo_if_db", 0.2)}


def step_jobs():
    jobs = {}
    for corner in STEP_CORNERS:
        for bench in STEP_FIGURES:
            samples = ISOLATION_SAMPLES if bench == "isolation" else 0
            jobs[corner, bench] = (Job(bench, corner, HYBRID, (f"tstep={FINE_STEP:.6g}",), samples, "step64"),
                                   Job(bench, corner, HYBRID, (f"tstep={COARSE_STEP:.6g}",), samples, "step32"))
    return jobs


def step_agrees(fine, coarse, limit):
    gap = coarse - fine
    return abs(gap) <= limit, gap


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


def step_run(result):
    """The figures, largest record step and seed of a job's run (sample 1 where it has samples)."""
    if result.error:
        raise StudyError(result.error)
    job = result.job
    folder = run_folders(job)[1 if job.samples else None]
    figures = result.figures[1] if job.samples else result.figures
    return figures, largest_step(folder / f"{job.bench}.txt"), deck_seed(folder / "run.sp")


def step_table(outcomes, jobs):
    lines = ["## 2. Figures at both steps", "",
             f"Each pair below ran on the hybrid at tstep {FINE_STEP * 1e12:.2f} ps (1/64 of a 905 MHz period) "
             f"and at {COARSE_STEP * 1e12:.2f} ps (1/32). The step is the longest one of the run's record, and "
             "isolation is sample 1 at both. Seconds are per run, one core each. " + load_text(outcomes), "",
             "| Corner | figure | 1/64 | 1/32 | difference | limit | agree | 1/64 (s) | 1/32 (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures, agreed = [], 0
    for (corner, bench), (fine_job, coarse_job) in jobs.items():
        name, limit = STEP_FIGURES[bench]
        try:
            fine, fine_step, fine_seed = step_run(outcomes[fine_job])
            coarse, coarse_step, coarse_seed = step_run(outcomes[coarse_job])
            for step, target in ((fine_step, FINE_STEP), (coarse_step, COARSE_STEP)):
                if not math.isclose(step, target, rel_tol=1e-3):
                    raise StudyError(f"{bench} at {corner} stepped {step:.4g} s where {target:.4g} s was asked")
            if fine_seed != coarse_seed:
                raise StudyError(f"{bench} at {corner} ran seeds {fine_seed} and {coarse_seed}")
            where = f"{bench} at {corner}"
            passed, gap = step_agrees(figure(fine, name, where), figure(coarse, name, where), limit)
        except StudyError as error:
            failures.append(str(error))
            lines.append(f"| {corner} | {name} | not run | | | {limit:g} | miss | | |")
            continue
        agreed += passed
        lines.append(f"| {corner} | {name} | {fine[name]:.3f} | {coarse[name]:.3f} | {gap:+.3f} | {limit:g} "
                     f"| {'yes' if passed else 'no'} | {seconds_text(outcomes[fine_job].per_run)} "
                     f"| {seconds_text(outcomes[coarse_job].per_run)} |")
        if not passed:
            failures.append(f"{name} at {corner} moves {gap:+.3f} with the coarser step, more than {limit:g}")
    verdict = ("The coarser step agrees in every pair, so it is allowed for conversion, twotone and isolation. "
               "Compression, drift and swap were not run at it and keep the present step."
               if agreed == len(jobs) else
               f"The coarser step agrees in {agreed} of {len(jobs)} pairs, so the present step stays.")
    return lines + ["", "## 3. Verdict", "", verdict], failures


def step_study(recorded=False):
    if not recorded:
        write_hybrid()
    jobs = step_jobs()
    outcomes = run_all([job for pair in jobs.values() for job in pair], recorded)
    command = "python -m pangem.study time-step" + (" --recorded" if recorded else "")
    table, failures = step_table(outcomes, jobs)
    write_report("time_step", "Time step of the transient benches", command, table, failures, [
        HYBRID_NOTE, "",
        "The benches take their longest time step from the bench parameter tstep. The coarser step is set with "
        "`signoff sim --at tstep=...`, and signoff writes that value after the bench parameters, where it "
        "takes effect. The coarser step is allowed only where conversion gain (0.02 dB), IIP3 (0.2 dB) and "
        "isolation (0.2 dB) agree at all three corners. signoff sim takes no single sample, so isolation ran "
        f"{ISOLATION_SAMPLES} samples at each step and sample 1 (seed 1 at both) is compared."], judged(outcomes))
    return failures
