# ==================================================================
# cost.py  CI cost of the extracted mixer, lever by lever
# ==================================================================
import math
import statistics
from dataclasses import dataclass

from ..design import BENCH_TIMING, SECOND_TONE
from .common import CONFIG, Job, StudyError, corner_table, figure, judged, load_text, run_all, write_report
from .hybrid import (BALANCED_FAULTS, BUDGET_MINUTES, CI_CORES, COLD_ROW, GAIN_FAULTS, HYBRID, HYBRID_NOTE,
                     ISOLATION_SAMPLES, ci_minutes, ci_runs, cold_corners, write_hybrid)

TARGET_MINUTES = 22.0
# install, build, pytest, checker and the drawn checks of the last clean .ci/run (6c05298): 306 s in
# all less 123 s of spec and 67 s of faults, which the count below holds
REST_SECONDS   = 116.0
REPEATS        = 3
PLAIN_TIMING   = (32, 3)          # steps per 905 MHz period and time constants before the levers
COST_FIGURES   = {
    "conversion":  ("gain_db", "supply_ma"),
    "balanced":    ("gain_db",),
    "twotone":     ("iip3_dbm",),
    "isolation":   ("lo_if_db",),
    "compression": ("p1db_dbm",),
    "static":      ("noise_nv", "bw_mhz"),
}


@dataclass(frozen=True)
class Variant:
    name: str
    netlist: str                  # the hybrid netlist it runs
    step: bool                    # each bench at its own step, else 1/32
    settling: bool                # each bench at its own settling, else 3 time constants

    def timing(self, bench):
        steps, constants = BENCH_TIMING[bench]
        return (steps if self.step else PLAIN_TIMING[0], constants if self.settling else PLAIN_TIMING[1])


VARIANTS = (
    Variant("none", HYBRID, False, False),
    Variant("step", HYBRID, True, False),
    Variant("settling", HYBRID, False, True),
    Variant("all", HYBRID, True, True),
)


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

def cost_job(bench, netlist, timing, repeat):
    at = () if bench == "static" else (f"tstep={1 / (timing[0] * SECOND_TONE):.6g}",
                                       f"settle_constants={timing[1]}")
    samples = ISOLATION_SAMPLES if bench == "isolation" else 0
    return Job(bench, "tt", netlist, at, samples, f"cost.step{timing[0]}.settle{timing[1]}.run{repeat}")


def cost_jobs(variants=VARIANTS, repeats=REPEATS):
    """Jobs by (netlist, bench, timing, repeat): each variant on its hybrid, and its timing on the schematic."""
    jobs = {}
    for variant in variants:
        for bench in COST_FIGURES:
            timing = variant.timing(bench) if bench != "static" else None
            for repeat in range(1, repeats + 1):
                for netlist in (variant.netlist, "mixer"):
                    jobs[netlist, bench, timing, repeat] = cost_job(bench, netlist, timing or PLAIN_TIMING, repeat)
    return jobs


# ------------------------------------------------------------------
# Seconds and figures
# ------------------------------------------------------------------

def median_seconds(outcomes, jobs, netlist, bench, timing):
    """The median seconds a run (a sample for isolation) over the repeats, every repeat finished."""
    found = []
    for (each, name, when, _), job in jobs.items():
        if (each, name, when) != (netlist, bench, timing):
            continue
        result = outcomes[job]
        if result.error or not math.isfinite(result.seconds):
            raise StudyError(f"{bench} on {netlist} ({job.tag}) did not run: {result.error or 'no time'}")
        found.append(result.per_run)
    if not found:
        raise StudyError(f"{bench} on {netlist} has no run")
    return statistics.median(found)


def run_figures(outcomes, jobs, netlist, bench, timing):
    """The figures of the first repeat, sample 1 for isolation."""
    job = jobs[netlist, bench, timing, 1]
    result = outcomes[job]
    if result.error:
        raise StudyError(result.error)
    figures = result.figures.get(1) if job.samples and result.figures else result.figures
    return {name: figure(figures, name, f"{bench} on {netlist}") for name in COST_FIGURES[bench]}


def timing_text(variant, bench):
    if bench == "static":
        return "ac and noise"
    steps, constants = variant.timing(bench)
    return f"1/{steps}, {constants} tau"


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def cost_table(outcomes, jobs, variants=VARIANTS, rest=REST_SECONDS):
    corners = len(corner_table(CONFIG))
    cold = cold_corners()
    runs = ci_runs(corners, cold=len(cold))
    failures, seconds, figures = [], {}, {}
    for variant in variants:
        for bench in COST_FIGURES:
            timing = variant.timing(bench) if bench != "static" else None
            for netlist in (variant.netlist, "mixer"):
                try:
                    seconds[variant.name, netlist == "mixer", bench] = median_seconds(outcomes, jobs, netlist,
                                                                                      bench, timing)
                    if netlist != "mixer":
                        figures[variant.name, bench] = run_figures(outcomes, jobs, netlist, bench, timing)
                except StudyError as error:
                    failures.append(f"{variant.name}: {error}")
    failures = list(dict.fromkeys(failures))

    lines = ["## 2. Run time of each bench", "",
             f"Each entry is the median of {REPEATS} runs at tt, one core a run, in seconds a run (a sample for "
             "isolation), with the hybrid's ratio to the schematic run in the same bench form. "
             + load_text(outcomes), "",
             "| Bench | lever | timing | schematic (s) | hybrid (s) | ratio |", "|---|---|---|---|---|---|"]
    for bench in COST_FIGURES:
        for variant in variants:
            schematic = seconds.get((variant.name, True, bench))
            hybrid = seconds.get((variant.name, False, bench))
            ratio = f"{hybrid / schematic:.1f}" if schematic and hybrid else ""
            shown = [f"{value:.1f}" if value else "not run" for value in (schematic, hybrid)]
            lines.append(f"| {bench} | {variant.name} | {timing_text(variant, bench)} | {shown[0]} | {shown[1]} "
                         f"| {ratio} |")

    lines += ["", "## 3. Figures of each lever", "",
              "The figures below come from the first run of each bench on the hybrid, each given as its "
              f"difference from the run with no lever (isolation is sample 1).", "",
              "| Figure | none | " + " | ".join(variant.name for variant in variants[1:]) + " |",
              "|---|---|" + "---|" * (len(variants) - 1)]
    base = variants[0].name
    for bench, names in COST_FIGURES.items():
        for name in names:
            cells = []
            reference = figures.get((base, bench), {}).get(name)
            for variant in variants:
                value = figures.get((variant.name, bench), {}).get(name)
                if value is None:
                    cells.append("not run")
                elif variant.name == base:
                    cells.append(f"{value:.3f}")
                else:
                    cells.append(f"{value - reference:+.3f}" if reference is not None else f"{value:.3f}")
            lines.append(f"| {bench} {name} | " + " | ".join(cells) + " |")

    lines += ["", "## 4. Projected minutes", "",
              f"One CI sign-off runs each bench as counted below, over {corners} corners, the isolation samples at "
              f"tt and again at {', '.join(cold)} for the row {COLD_ROW}. The faults {GAIN_FAULTS[0]} and "
              f"{BALANCED_FAULTS[0]} rerun conversion at every corner and balanced at tt, and every corner is "
              f"taken to cost as much as tt. The projection divides the simulation seconds by {CI_CORES} cores "
              f"and adds {rest:g} s for the rest of CI.", "",
              "| Bench | runs |", "|---|---|"] + [f"| {bench} | {count} |" for bench, count in runs.items()]
    lines += ["", "| Lever | schematic (min) | hybrid (min) | factor | budget (min) | target (min) |",
              "|---|---|---|---|---|---|"]
    minutes = {}
    for variant in variants:
        shown = []
        for schematic in (True, False):
            try:
                value = ci_minutes(runs, {bench: seconds.get((variant.name, schematic, bench)) for bench in runs},
                                   rest, CI_CORES)
                minutes[variant.name, schematic] = value
                shown.append(f"{value:.1f}")
            except StudyError:
                shown.append("not run")
        hybrid = minutes.get((variant.name, False))
        plain = minutes.get((base, False))
        factor = f"{plain / hybrid:.2f}" if hybrid and plain else ""
        lines.append(f"| {variant.name} | {shown[0]} | {shown[1]} | {factor} | {BUDGET_MINUTES:g} "
                     f"| {TARGET_MINUTES:g} |")
    best = variants[-1].name
    if (best, False) not in minutes:
        failures.append(f"the projection with every lever ({best}) could not be made")
    elif minutes[best, False] > TARGET_MINUTES:
        failures.append(f"one CI run on the hybrid with every lever would take {minutes[best, False]:.1f} minutes, "
                        f"over the target of {TARGET_MINUTES:g}")
    return lines, failures


# ------------------------------------------------------------------
# Study
# ------------------------------------------------------------------

def cost_study(recorded=False):
    if not recorded:
        write_hybrid()
    jobs = cost_jobs()
    outcomes = run_all(list(jobs.values()), recorded)
    command = "python -m pangem.study cost" + (" --recorded" if recorded else "")
    table, failures = cost_table(outcomes, jobs)
    write_report("ci_cost", "CI cost of the extracted mixer", command, table, failures, [
        HYBRID_NOTE + " The passives and wiring of the future mixer layout are not in it, so its runs will "
        "cost more than these.", "",
        "Each lever is measured alone and all together, in one batch of runs beside the schematic in the same "
        "bench form. The step lever runs each bench at its own step from design.BENCH_TIMING and the settling "
        "lever at its own number of bias time constants, both chosen in runs/time_step.md, against 1/32 of the "
        "905 MHz period and 3 time constants without them. No redrawing of the substrate ties was kept as a "
        "lever (the primitives datasheet, Section 2), so every variant runs the hybrid of the cells as drawn."],
        judged(outcomes))
    return failures
