# ==================================================================
# hybrid.py  Hybrid mixer at tt and its CI cost
# ==================================================================
import math
import re
from pathlib import Path

from .. import analysis
from .common import (CONFIG, SAMPLES, Job, StudyError, corner_table, figure, judged, load_text, per_run, run_all,
                     run_folders, seconds_text, spec_rows, write_report)

HYBRID = "mixer_hybrid"
HYBRID_FIGURES = {
    "conversion":  ("gain_db", "supply_ma"),
    "balanced":    ("gain_db",),
    "twotone":     ("iip3_dbm",),
    "static":      ("noise_nv", "bw_mhz"),
    "isolation":   ("lo_if_db",),
    "compression": ("p1db_dbm",),
}
ISOLATION_SAMPLES = 2             # signoff sim takes no single sample; sample 1 is judged

SUPPLY_PCT         = 2.0
GAIN_DB            = 0.3
NOISE_PCT          = 20.0
DRAWN_SOURCE_RATIO = 30.0
BOLTZMANN          = 1.380649e-23
GATE_NETS          = ("ga", "gb")
SOURCE_NETS        = ("sa", "sb", "sr")

HYBRID_NOTE = ("The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the "
               "extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C "
               "parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, "
               "degeneration, coupling, bias and wiring of the mixer remain schematic.")


# ------------------------------------------------------------------
# Noise and paths of the extracted transconductor
# ------------------------------------------------------------------

def within_percent(hybrid, schematic, limit=SUPPLY_PCT):
    """Whether the hybrid lies within limit percent of the schematic, and the gap in percent."""
    if not schematic > 0:
        raise StudyError(f"a schematic figure of {schematic} cannot scale a percentage")
    gap = 100 * (hybrid - schematic) / schematic
    return abs(gap) <= limit, gap


def within_db(hybrid, schematic, limit=GAIN_DB):
    gap = hybrid - schematic
    return abs(gap) <= limit, gap


def added_noise(hybrid, schematic):
    """The noise that the hybrid adds, sqrt(h^2 - s^2), in the unit of both."""
    if not schematic > 0 or not hybrid > schematic:
        raise StudyError(f"the hybrid's {hybrid} is not above the schematic's {schematic}, so it adds no noise")
    return math.sqrt(hybrid ** 2 - schematic ** 2)


def thermal_noise_nv(ohms, celsius):
    """sqrt(4kTR) in nV/rtHz."""
    if not ohms > 0:
        raise StudyError(f"a resistance of {ohms} ohm has no thermal noise")
    return 1e9 * math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms)


def noise_list(log):
    """The per-element noise list that `print all` leaves after a noise analysis, by name."""
    found = {}
    for name, value in re.findall(r"^(onoise_\S+|inoise_spectrum) = (\S+)$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"the noise list prints {name} = {value!r}, which is no number") from None
    if not found.get("onoise_spectrum") or not found.get("inoise_spectrum"):
        raise StudyError("the noise list holds no onoise_spectrum and inoise_spectrum")
    return found


def noise_gain_db(log):
    found = noise_list(log)
    return analysis.decibels(found["onoise_spectrum"] / found["inoise_spectrum"])


def element_noise_nv(log, elements):
    """Input-referred noise of the given resistors (paths such as x1.xgm_pair.rw0) from a noise list.

    ngspice prints each element's output noise in V/rtHz; these are summed in power and divided by the
    gain onoise_spectrum / inoise_spectrum of the same analysis.
    """
    found = noise_list(log)
    missing = [element for element in elements if f"onoise_r.{element.lower()}" not in found]
    if not elements or missing:
        raise StudyError(f"the noise list holds no entry of {len(missing)} of {len(elements)} resistors, "
                         f"the first {(missing or ['(none asked)'])[0]}")
    power = sum(found[f"onoise_r.{element.lower()}"] ** 2 for element in elements)
    return 1e9 * math.sqrt(power) * found["inoise_spectrum"] / found["onoise_spectrum"]


def source_ratio(reference, first, second):
    if not first > 0 or not second > 0:
        raise StudyError("a side's source path has no resistance")
    return 2 * reference / (first + second)


def layout_resistances(path):
    """Gate and source paths of the hybrid's transconductor, and its extracted resistors by group."""
    from .. import network
    try:
        pair = network.read(path, "gm_pair_rc")
        quad = network.read(path, "lo_quad_rc")
        gates = {net: network.terminal_resistance(pair, net, "gate") for net in GATE_NETS}
        sources = {net: network.terminal_resistance(pair, net, "source") for net in SOURCE_NETS}
    except network.NetworkError as error:
        raise StudyError(str(error)) from None

    def paths(netlist, instance, nets=None):
        return [f"x1.{instance}.{resistor.name}" for resistor in netlist.resistors
                if nets is None or netlist.net(resistor.first) in nets]

    groups = {"gate": paths(pair, "xgm_pair", GATE_NETS), "source": paths(pair, "xgm_pair", SOURCE_NETS[:2]),
              "every": paths(pair, "xgm_pair") + paths(quad, "xlo_quad")}
    return gates, sources, groups


# ------------------------------------------------------------------
# Schematic against the hybrid at tt
# ------------------------------------------------------------------

def hybrid_jobs():
    return [Job(bench, "tt", netlist, samples=ISOLATION_SAMPLES if bench == "isolation" else 0)
            for netlist in ("mixer", HYBRID) for bench in HYBRID_FIGURES]


def hybrid_table(outcomes, resistances, noise_logs):
    """Figures, checks and run times of the schematic against the hybrid at tt.

    noise_logs holds the text of each netlist's static run log, or None where the run left none.
    """
    lines = ["## 2. Figures at tt", "", "Every figure below comes from one run of its bench at tt on each netlist.",
             "", "| Figure | schematic | hybrid | difference |", "|---|---|---|---|"]
    failures, values = [], {}
    jobs = {(job.netlist, job.bench): job for job in outcomes}
    for bench, names in HYBRID_FIGURES.items():
        for name in names:
            key = f"{bench}.{name}"
            row = []
            for netlist in ("mixer", HYBRID):
                result = outcomes[jobs[netlist, bench]]
                figures = result.figures
                if result.job.samples and figures is not None:
                    figures = figures.get(1)
                try:
                    if result.error:
                        raise StudyError(result.error)
                    values[netlist, key] = figure(figures, name, f"{bench} on {netlist} at tt")
                    row.append(f"{values[netlist, key]:.3f}")
                except StudyError as error:
                    failures.append(str(error))
                    row.append("not run")
            both = ("mixer", key) in values and (HYBRID, key) in values
            gap = f"{values[HYBRID, key] - values['mixer', key]:+.3f}" if both else ""
            label = f"{name} (sample 1)" if bench == "isolation" else name
            label = f"{name} (balanced drive)" if bench == "balanced" else label
            lines.append(f"| {label} | {row[0]} | {row[1]} | {gap} |")
    failures = list(dict.fromkeys(failures))

    # supply and gain against the schematic
    checks = ["", "## 3. Checks against the schematic", "", "The hybrid is held to the schematic by two checks.", "",
              "| Check | limit | found | result |", "|---|---|---|---|"]
    for title, name, test, limit, unit in (
            ("supply current", "conversion.supply_ma", within_percent, SUPPLY_PCT, "%"),
            ("conversion gain", "conversion.gain_db", within_db, GAIN_DB, " dB")):
        if ("mixer", name) in values and (HYBRID, name) in values:
            passed, gap = test(values[HYBRID, name], values["mixer", name], limit)
            checks.append(f"| {title} | {limit:g}{unit} | {gap:+.3f}{unit} | {'pass' if passed else 'miss'} |")
            if not passed:
                failures.append(f"the hybrid's {title} lies {gap:+.3f}{unit} from the schematic's, "
                                f"more than {limit:g}{unit}")
        else:
            checks.append(f"| {title} | {limit:g}{unit} | not run | miss |")
            failures.append(f"the {title} check could not run")
    lines += checks

    # gate resistance noise
    gates, sources, groups = resistances
    celsius = corner_table(CONFIG)["tt"]["temp"]
    hand = thermal_noise_nv(sum(gates.values()), celsius)
    lines += ["", "## 4. Gate resistance noise", "",
              "The extracted gate paths of M1 and M2 add their thermal noise in series with each gate. That "
              "noise reaches the inner gate through the same Cc and Cgg divider as the RF input, so it is "
              "referred to rf_p unscaled as sqrt(4kT (Rga + Rgb)), and dividing it by Cc/(Cc + Cgg) as well "
              "would count that divider twice. The divider from rf_p to the gate pin with the gate lifted is Rb "
              "against Cc, within 0.5% of unity at 45 MHz. The gate path resistors' own share of the hybrid's "
              f"noise analysis at 45 MHz must lie within {NOISE_PCT:g}% of the hand figure.", "",
              "| Quantity | value | against the hand figure | result |", "|---|---|---|---|",
              f"| Rga, gate path of A (ohm) | {gates['ga']:.2f} | | |",
              f"| Rgb, gate path of B (ohm) | {gates['gb']:.2f} | | |",
              f"| sqrt(4kT (Rga + Rgb)) at {celsius:g} C (nV/rtHz) | {hand:.3f} | | |"]
    hybrid_log, schematic_log = noise_logs.get(HYBRID), noise_logs.get("mixer")
    try:
        if hybrid_log is None:
            raise StudyError("static on the hybrid left no noise list")
        share = element_noise_nv(hybrid_log, groups["gate"])
        passed, gap = within_percent(share, hand, NOISE_PCT)
        lines.append(f"| {len(groups['gate'])} gate path resistors in the hybrid's noise list (nV/rtHz) "
                     f"| {share:.3f} | {gap:+.1f}% | {'pass' if passed else 'miss'} |")
        if not passed:
            failures.append(f"the gate path resistors add {share:.3f} nV/rtHz in the hybrid's noise list, "
                            f"{gap:+.1f}% from sqrt(4kT (Rga + Rgb)) {hand:.3f} nV/rtHz, more than {NOISE_PCT:g}%")
    except StudyError as error:
        lines.append("| gate path resistors in the hybrid's noise list | not run | | miss |")
        failures.append(f"the gate resistance noise check could not run: {error}")

    # what else the hybrid adds, not judged
    others = []
    try:
        if hybrid_log is not None:
            others += [("source paths of A and B in the noise list (nV/rtHz)",
                        f"{element_noise_nv(hybrid_log, groups['source']):.3f}"),
                       (f"all {len(groups['every'])} extracted resistors in the noise list (nV/rtHz)",
                        f"{element_noise_nv(hybrid_log, groups['every']):.3f}")]
        if ("mixer", "static.noise_nv") in values and (HYBRID, "static.noise_nv") in values:
            others.append(("noise_nv of the hybrid over the schematic, sqrt(h^2 - s^2) (nV/rtHz)",
                           f"{added_noise(values[HYBRID, 'static.noise_nv'], values['mixer', 'static.noise_nv']):.3f}"))
        if hybrid_log is not None and schematic_log is not None:
            others.append(("gain from rf_p to the IF at 45 MHz, schematic and hybrid (dB)",
                           f"{noise_gain_db(schematic_log):.2f} and {noise_gain_db(hybrid_log):.2f}"))
    except StudyError as error:
        failures.append(f"static: {error}")
    if others:
        lines += ["", "The hybrid adds more noise than its gate paths, because its source, drain and quad paths "
                  "are extracted too and its gain differs. The figures below explain the total and are not "
                  "judged.", "", "| Quantity | value |", "|---|---|"]
        lines += [f"| {title} | {value} |" for title, value in others]

    # source paths
    ratio = source_ratio(sources["sr"], sources["sa"], sources["sb"])
    lines += ["", "## 5. Source paths", "", "The source paths of the extracted transconductor are listed below.", "",
              "| Path | resistance (ohm) |", "|---|---|",
              f"| sa, A | {sources['sa']:.3f} |", f"| sb, B | {sources['sb']:.3f} |",
              f"| sr, C | {sources['sr']:.2f} |",
              f"| sr / mean(sa, sb), drawn at {DRAWN_SOURCE_RATIO:g} | {ratio:.2f} |"]

    # run times
    lines += ["", "## 6. Run time", "", "Each run used one core, with up to four runs at once. Isolation is given "
              "per sample. " + load_text(outcomes), "",
              "| Bench | schematic (s) | hybrid (s) | ratio |", "|---|---|---|---|"]
    for bench in HYBRID_FIGURES:
        schematic, extracted = per_run(outcomes, jobs["mixer", bench]), per_run(outcomes, jobs[HYBRID, bench])
        scale = f"{extracted / schematic:.1f}" if schematic and extracted else ""
        lines.append(f"| {bench} | {seconds_text(schematic)} | {seconds_text(extracted)} | {scale} |")
    return lines, failures


# ------------------------------------------------------------------
# Cost of one CI sign-off on the extracted mixer
# ------------------------------------------------------------------

CI_CORES       = 2
BUDGET_MINUTES = 45.0
GAIN_FAULTS    = ("load halved",)              # rerun conversion at every corner
BALANCED_FAULTS = ("quad swapped",)            # rerun balanced at tt
COLD_ROW       = "lo_if_isolation_cold"


def ci_runs(corners, samples=SAMPLES, faults=len(GAIN_FAULTS), cold=0):
    """Runs of each bench in one CI sign-off, the isolation samples at tt and at each cold corner."""
    return {"conversion": corners * (1 + faults), "balanced": 1 + len(BALANCED_FAULTS), "twotone": corners,
            "static": corners, "isolation": samples * (1 + cold), "compression": 1}


def cold_corners(config=CONFIG):
    """The corners of the cold-corner isolation row, which runs the samples again at each."""
    row = spec_rows(config).get(COLD_ROW)
    corners = None if row is None else row.get("corners")
    if not isinstance(corners, list) or not corners:
        raise StudyError(f"{config} holds no corners for the row {COLD_ROW}")
    return corners


def ci_minutes(runs, seconds, rest, cores=CI_CORES):
    """Minutes of a whole CI run, one simulation a core."""
    missing = [bench for bench in runs if not (seconds.get(bench) or 0) > 0]
    if missing:
        raise StudyError(f"no run time of {', '.join(missing)}")
    return (sum(count * seconds[bench] for bench, count in runs.items()) / cores + rest) / 60


# ------------------------------------------------------------------
# Study
# ------------------------------------------------------------------

def noise_logs(outcomes):
    """The static run log of each netlist, None where the run failed."""
    logs = {}
    for job, result in outcomes.items():
        if job.bench == "static":
            log = None if result.error else run_folders(job)[None] / "run.log"
            logs[job.netlist] = log.read_text(errors="replace") if log and log.is_file() else None
    return logs


def simulated_hybrid(outcomes):
    """The hybrid netlist as its conversion run simulated it, or as written where that run left none."""
    job = next(job for job in outcomes if job.netlist == HYBRID and job.bench == "conversion")
    try:
        return run_folders(job)[None] / "cells.spice"
    except StudyError:
        return Path(f"build/netlist/{HYBRID}.spice")


def write_hybrid():
    from .. import hybrid
    from ..params import ParameterError
    try:
        hybrid.write()
    except (hybrid.HybridError, ParameterError) as error:
        raise StudyError(f"the hybrid netlist cannot be built: {error}") from None


def hybrid_study(recorded=False):
    if not recorded:
        write_hybrid()
    outcomes = run_all(hybrid_jobs(), recorded)
    command = "python -m pangem.study hybrid" + (" --recorded" if recorded else "")
    table, failures = hybrid_table(outcomes, layout_resistances(simulated_hybrid(outcomes)), noise_logs(outcomes))
    write_report("hybrid", "Hybrid mixer at tt", command, table, failures, [
        HYBRID_NOTE, "",
        "Every bench ran at tt on both netlists with `signoff sim --schematic -j 1`, the hybrid through "
        f"`-D netlist={HYBRID}`. The isolation row holds 30 mismatch samples, and signoff sim takes no single "
        f"sample, so isolation ran {ISOLATION_SAMPLES} samples and sample 1 (seed 1) is compared here."], judged(outcomes))
    return failures
