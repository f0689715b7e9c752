# ==================================================================
# extracted.py  The drawn mixer's benches at tt and their CI cost
# ==================================================================
from .common import CONFIG, Job, StudyError, corner_table, figure, judged, load_text, run_all, write_report
from .cost import COST_FIGURES, REST_SECONDS
from .hybrid import BUDGET_MINUTES, CI_CORES, ISOLATION_SAMPLES, ci_minutes, ci_runs, cold_corners

MIXER_GDS   = "build/gds/mixer.gds"
CI_MINUTES  = 60.0                # the longest .ci/run on two cores
NETLISTS    = {"extracted": MIXER_GDS, "schematic": ""}


def extracted_jobs():
    """Each bench once at tt, on the drawn mixer's extracted netlist and on the schematic."""
    return {(name, bench): Job(bench, "tt", "mixer", samples=ISOLATION_SAMPLES if bench == "isolation" else 0,
                               tag=f"drawn.{name}", layout=layout)
            for name, layout in NETLISTS.items() for bench in COST_FIGURES}


def extracted_table(outcomes, jobs, rest=REST_SECONDS):
    corners = len(corner_table(CONFIG))
    runs = ci_runs(corners, cold=len(cold_corners()))
    failures, seconds, values = [], {}, {}
    for (name, bench), job in jobs.items():
        result = outcomes[job]
        if result.error:
            failures.append(f"{bench} on the {name} netlist: {result.error}")
            continue
        seconds[name, bench] = result.per_run
        figures = result.figures.get(1) if job.samples and result.figures else result.figures
        for key in COST_FIGURES[bench]:
            try:
                values[name, bench, key] = figure(figures, key, f"{bench} on the {name} netlist")
            except StudyError as error:
                failures.append(str(error))

    lines = ["## 2. Figures and run time at tt", "",
             "Each bench ran once at tt, one core a run (a sample for isolation, sample 1 for its figure). "
             + load_text(outcomes), "",
             "| Bench | figure | schematic | extracted | difference | schematic (s) | extracted (s) | ratio |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, names in COST_FIGURES.items():
        for index, key in enumerate(names):
            schematic, extracted = values.get(("schematic", bench, key)), values.get(("extracted", bench, key))
            shown = [f"{value:.3f}" if value is not None else "not run" for value in (schematic, extracted)]
            gap = f"{extracted - schematic:+.3f}" if schematic is not None and extracted is not None else ""
            times = ["", "", ""]
            if index == 0:
                first, second = seconds.get(("schematic", bench)), seconds.get(("extracted", bench))
                times = [f"{first:.1f}" if first else "not run", f"{second:.1f}" if second else "not run",
                         f"{second / first:.1f}" if first and second else ""]
            lines.append(f"| {bench} | {key} | {shown[0]} | {shown[1]} | {gap} | " + " | ".join(times) + " |")

    lines += ["", "## 3. Projected minutes", "",
              f"The count of runs is that of runs/ci_cost.md ({sum(runs.values())} runs over {corners} corners), "
              f"every corner taken to cost as much as tt, on {CI_CORES} cores, with {rest:g} s for the rest of "
              "CI.", "", "| Netlist | minutes of .ci/run | budget (min) | limit (min) |", "|---|---|---|---|"]
    for name in NETLISTS:
        try:
            minutes = ci_minutes(runs, {bench: seconds.get((name, bench)) for bench in runs}, rest, CI_CORES)
        except StudyError as error:
            lines.append(f"| {name} | not run | {BUDGET_MINUTES:g} | {CI_MINUTES:g} |")
            failures.append(f"{name}: {error}")
            continue
        lines.append(f"| {name} | {minutes:.1f} | {BUDGET_MINUTES:g} | {CI_MINUTES:g} |")
        if minutes > BUDGET_MINUTES:
            failures.append(f"one CI run on the {name} netlist would take {minutes:.1f} minutes, over the "
                            f"{BUDGET_MINUTES:g}-minute budget")
    return lines, failures


def extracted_study(recorded=False):
    jobs = extracted_jobs()
    outcomes = run_all(list(jobs.values()), recorded)
    command = "python -m pangem.study extracted" + (" --recorded" if recorded else "")
    table, failures = extracted_table(outcomes, jobs)
    write_report("extracted_cost", "The drawn mixer at tt and its CI cost", command, table, failures, [
        f"The mixer of pangem/mixer_layout.py ({MIXER_GDS}) is extracted by signoff with R and C, and every "
        "bench runs on that netlist through `signoff sim -D mixer_layout=...` beside the schematic, each at "
        "the step and settling of design.BENCH_TIMING."], judged(outcomes))
    return failures
