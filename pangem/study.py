# ==================================================================
# study.py  Analytic gain, largest load and IF sign studies
# ==================================================================
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import analysis
from .analysis import AnalysisError

CONFIG = "signoff/mixer.toml"
FULL_CONFIG = "signoff/mixer_pvt.toml"
FULL_POINTS = ("temp=-40,27,125", "vdd=1.62,1.8,1.98")
WINDOW_DB = (-5.0, 0.5)          # FFT gain against the analytic gain, at tt
SIGN_TOLERANCE_DEG = 30.0
EXPECTED_SIGNS = {"normal": 1, "swapped": -1, "inverted": 1}


class StudyError(Exception):
    pass


# ------------------------------------------------------------------
# Design equations of the reference mixer, (16), (20) and (21)
# ------------------------------------------------------------------

def analytic_gain_db(gm, degeneration, load, divider):
    """(2/pi) Gm RL with Gm = gm / (1 + gm Rs), times the coupling divider."""
    if min(gm, degeneration, load, divider) <= 0:
        raise StudyError("gm, Rs, RL and the divider must all be positive")
    return 20 * math.log10(2 / math.pi * gm / (1 + gm * degeneration) * load * divider)


def largest_load(supply, tail, switch_vdsat, core_current):
    """RLmax = 2 VLmax / ID, VLmax leaving the on switch its saturation voltage at the LO crest."""
    if core_current <= 0:
        raise StudyError("the core current must be positive")
    return 2 * (supply - tail - switch_vdsat) / core_current


def in_window(fft_db, analytic_db, window=WINDOW_DB):
    gap = fft_db - analytic_db
    return window[0] <= gap <= window[1], gap


def sign(phase_zero, phase_quarter, tolerance=SIGN_TOLERANCE_DEG):
    """+1 where the IF phase follows a 90 degree RF step, -1 where it moves against it."""
    if phase_zero is None or phase_quarter is None:
        raise StudyError("a phase is missing")
    step = (phase_quarter - phase_zero + 180.0) % 360.0 - 180.0
    if abs(abs(step) - 90.0) > tolerance:
        raise StudyError(f"the IF phase moved {step:.1f} degrees, neither +90 nor -90")
    return 1 if step > 0 else -1


# ------------------------------------------------------------------
# Runs through signoff sim
# ------------------------------------------------------------------

def parse(bench, text):
    """Figures by corner from the lines "BENCH CORNER: name=value, ..." that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        match = re.match(rf"^{re.escape(bench)} (\S[^:]*): (.+)$", line)
        if not match or match[1] in found:
            raise StudyError(f"signoff sim {bench} printed a garbled line: {line!r}")
        figures = {}
        for item in match[2].split(", "):
            name, _, value = item.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not re.fullmatch(r"\w+", name) or name in figures or not math.isfinite(number):
                raise StudyError(f"signoff sim {bench} printed a garbled figure {item!r} at {match[1]}")
            figures[name] = number
        found[match[1]] = figures
    return found


def simulate(bench, corner=None, config=CONFIG, at=(), samples=None):
    """Figures by corner from `signoff sim` on the schematic, or by sample from its run logs."""
    command = ["signoff", "sim", config, bench, "--schematic"] + (["--corner", corner] if corner else [])
    for entry in at:
        command += ["--at", entry]
    if samples is not None:
        command += ["--samples", str(samples)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"signoff sim {bench} failed (exit {run.returncode}): "
                         f"{(run.stdout + run.stderr).strip()[-600:]}")
    if samples is not None:
        return sample_figures(config, bench, corner, samples)
    found = parse(bench, run.stdout)
    if not found:
        raise StudyError(f"signoff sim {bench} printed no figures: {(run.stdout + run.stderr).strip()[-600:]}")
    return found


def log_figures(text):
    """The lines "name = number" of a run log or a post log."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise StudyError(f"a log prints {name} = {value!r}, which is no finite number")
        figures[name] = number
    return figures


def sample_figures(config, bench, corner, count, root=Path("build/signoff")):
    """Figures of every mismatch sample at one corner, from the logs that signoff sim leaves."""
    folder = root / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    found = {}
    for index in range(1, count + 1):
        run = folder / f"{corner}_sample_{index}"
        logs = [run / name for name in ("run.log", "post.log") if (run / name).is_file()]
        if not logs:
            raise StudyError(f"{run}: signoff sim left no log of sample {index} at {corner}")
        found[index] = {}
        for log in logs:
            found[index].update(log_figures(log.read_text(errors="replace")))
    return {corner: found}


def label(found, corner, setting, value):
    """The run label of a corner with one --at setting, whatever the number format signoff prints."""
    for text in found:
        name, *settings = text.split()
        for item in settings:
            key, _, number = item.partition("=")
            try:
                if name == corner and key == setting and math.isclose(float(number), value, rel_tol=1e-9):
                    return text
            except ValueError:
                raise StudyError(f"run label {text!r} carries {item!r}, which is no number") from None
    raise StudyError(f"no run at {corner} with {setting}={value:g}")


def take(found, corner, names, bench):
    """The named figures of one corner, each of which the bench must have printed."""
    if corner not in found:
        raise StudyError(f"signoff sim {bench} printed nothing at {corner}")
    missing = [name for name in names if name not in found[corner]]
    if missing:
        raise StudyError(f"signoff sim {bench} printed no {', '.join(missing)} at {corner}")
    broken = [name for name in names if not math.isfinite(found[corner][name])]
    if broken:
        raise StudyError(f"signoff sim {bench} printed {', '.join(broken)} at {corner} as no finite number")
    return found[corner]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "pangem", "signoff"],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "") if head else "no commit"


# ------------------------------------------------------------------
# Corners and points of a configuration
# ------------------------------------------------------------------

def configuration(config):
    """Each file of a configuration with its included files, once, as (path, values)."""
    pending, seen = [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            values = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
        include = values.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        yield path, values


def corner_table(config):
    """Process, passive corners, supply and temperature of each corner, over the included files."""
    corners = {}
    for path, values in configuration(config):
        for entry in values.get("corner", []):
            name = entry.get("name")
            try:
                corner = {"process": str(entry["process"]), "vdd": float(entry["vdd"]),
                          "temp": float(entry["temp"]), "res": str(entry.get("res", "typical")),
                          "cap": str(entry.get("cap", "typical"))}
            except (KeyError, TypeError, ValueError) as error:
                raise StudyError(f"{path}: corner {name} lacks a process, supply or temperature ({error})") from None
            if name in corners:
                raise StudyError(f"{path}: corner {name} is defined twice")
            corners[name] = corner
    return corners


def point(label, corners):
    """A run's label "CORNER temp=T vdd=V" as process, passive corners, temperature and supply."""
    name, *settings = label.split()
    if name not in corners:
        raise StudyError(f"point {label!r} names no corner of the configuration")
    values = dict(corners[name])
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if key not in ("temp", "vdd") or not math.isfinite(number):
            raise StudyError(f"point {label!r} carries {setting!r}, which is neither a temperature nor a supply")
        values[key] = number
    return values["process"], values["res"], values["cap"], round(values["temp"], 6), round(values["vdd"], 6)


def distinct_points(labels, corners):
    return len({point(label, corners) for label in labels})


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

LOAD_FIGURES = ("supply", "drop", "load_current", "core_current", "tail", "switch_vdsat")
GAIN_FIGURES = ("gm", "degeneration", "divider")
SCHEMATIC_FIGURES = {
    "conversion": ("gain_db", "gain_single_ended_db", "gain_balanced_db", "supply_ma", "floor_db", "rf_pin_mv"),
    "static": ("noise_nv", "bw_mhz"),
    "twotone": ("iip3_dbm", "im3_slope", "im3_floor_db"),
}
SCHEMATIC_TARGETS = (("gain", "gain_db", 8.6, True), ("noise", "noise_nv", 3.5, False),
                     ("bandwidth", "bw_mhz", 100.0, True), ("isolation", "lo_if_db", 38.0, True))


def loads(figures):
    """RL from the drop over the load current, and RLmax."""
    if figures["load_current"] <= 0 or figures["drop"] <= 0:
        raise StudyError(f"a drop of {figures['drop']} V at {figures['load_current']} A gives no load resistance")
    load = figures["drop"] / figures["load_current"]
    return load, largest_load(figures["supply"], figures["tail"], figures["switch_vdsat"], figures["core_current"])


def analytic_table(simulate=simulate, full_config=FULL_CONFIG):
    fft = take(simulate("conversion", "tt"), "tt", ("gain_db",), "conversion")["gain_db"]
    found = simulate("analytic")
    if "tt" not in found:
        raise StudyError("signoff sim analytic printed nothing at tt, so the FFT gain has no analytic gain to meet")

    # the CI corners, with the FFT gain against the analytic gain at tt
    lines, failures = [], []
    for corner in found:
        figures = take(found, corner, LOAD_FIGURES + GAIN_FIGURES, "analytic")
        load, rlmax = loads(figures)
        gain = analytic_gain_db(figures["gm"], figures["degeneration"], load, figures["divider"])
        row = f"| {corner} | {load:.0f} | {rlmax:.0f} | {'yes' if load < rlmax else 'NO'} | {gain:.2f} |"
        if load >= rlmax:
            failures.append(f"RL {load:.0f} ohm is not below RLmax {rlmax:.0f} ohm at {corner}")
        if corner == "tt":
            passed, gap = in_window(fft, gain)
            row += f" {fft:.2f} | {gap:+.2f} | {'pass' if passed else 'FAIL'} |"
            if not passed:
                failures.append(f"FFT gain {fft:.2f} dB lies {gap:+.2f} dB from the analytic {gain:.2f} dB")
        else:
            row += " | | |"
        lines.append(row)
    header = ["| Corner | RL (ohm) | RLmax (ohm) | RL below RLmax | analytic gain (dB) | FFT gain (dB) "
              "| gap (dB) | window -5 to +0.5 dB |", "|---|---|---|---|---|---|---|---|"]

    # the load against RLmax at every point of the full-corner set
    full = simulate("analytic", config=full_config, at=FULL_POINTS)
    if not full:
        raise StudyError("signoff sim analytic printed no point of the full-corner set")
    margins = []
    for label in full:
        load, rlmax = loads(take(full, label, LOAD_FIGURES, "analytic"))
        margins.append((rlmax / load - 1, label, load, rlmax))
        if load >= rlmax:
            failures.append(f"RL {load:.0f} ohm is not below RLmax {rlmax:.0f} ohm at {label}")
    count = distinct_points(full, corner_table(full_config))
    margin, label, load, rlmax = min(margins)
    summary = (f"Over the {count} distinct points of the full-corner set the least margin of RLmax over RL is "
               f"{100 * margin:.1f}%, at {label} (RL {load:.0f} ohm, RLmax {rlmax:.0f} ohm).")
    return header + lines + ["", summary], failures


def swap_table(simulate=simulate):
    figures = take(simulate("swap", "tt"), "tt", (), "swap")
    lines, failures = [], []
    for case, expected in EXPECTED_SIGNS.items():
        found = figures.get(f"sign_{case}")
        if found is None:
            raise StudyError(f"the swap bench printed no sign for {case}")
        passed = found == expected
        lines.append(f"| {case} | {expected:+d} | {found:+.0f} | {'pass' if passed else 'FAIL'} |")
        if not passed:
            failures.append(f"{case}: sign {found} where {expected:+d} is expected")
    return ["| Case | expected | read | result |", "|---|---|---|---|"] + lines, failures


def schematic_table(simulate=simulate):
    """Every row's figure on the schematic at every corner of the CI configuration."""
    runs = {bench: simulate(bench) for bench in SCHEMATIC_FIGURES}
    corners = {corner: {} for found in runs.values() for corner in found}
    if not corners:
        raise StudyError("signoff sim printed no corner for the schematic table")

    # every bench at every corner, each figure taken from the bench that owns it
    for corner in corners:
        for bench, names in SCHEMATIC_FIGURES.items():
            figures = take(runs[bench], corner, names, bench)
            corners[corner].update({name: figures[name] for name in names})

        # the compression row names tt alone, so each corner is asked for by name
        found = simulate("compression", corner)
        corners[corner]["p1db_dbm"] = take(found, corner, ("p1db_dbm",), "compression")["p1db_dbm"]

    lines = ["| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz "
             "| iip3_dbm | IM3 slope | p1db_dbm | FFT floor (dB) | IM3 floor (dB) | RF at the pin (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values in corners.items():
        lines.append(f"| {corner} | {values['gain_db']:.2f} | {values['gain_single_ended_db']:.3f} "
                     f"| {values['gain_balanced_db']:.3f} | {values['supply_ma']:.3f} | {values['noise_nv']:.3f} "
                     f"| {values['bw_mhz']:.1f} | {values['iip3_dbm']:.2f} | {values['im3_slope']:.2f} "
                     f"| {values['p1db_dbm']:.2f} | {values['floor_db']:.1f} | {values['im3_floor_db']:.1f} | {values['rf_pin_mv']:.3f} |")

    # worst corner of each row
    worst = {
        "gain": min(corners.items(), key=lambda item: item[1]["gain_db"]),
        "noise": max(corners.items(), key=lambda item: item[1]["noise_nv"]),
        "bandwidth": min(corners.items(), key=lambda item: item[1]["bw_mhz"]),
        "supply": max(corners.items(), key=lambda item: item[1]["supply_ma"]),
        "iip3": min(corners.items(), key=lambda item: item[1]["iip3_dbm"]),
        "p1db": min(corners.items(), key=lambda item: item[1]["p1db_dbm"]),
    }
    lines += ["", f"Worst of each row: gain {worst['gain'][1]['gain_db']:.2f} dB at {worst['gain'][0]}, "
              f"noise {worst['noise'][1]['noise_nv']:.3f} nV/rtHz at {worst['noise'][0]}, "
              f"bandwidth {worst['bandwidth'][1]['bw_mhz']:.1f} MHz at {worst['bandwidth'][0]}, "
              f"supply {worst['supply'][1]['supply_ma']:.3f} mA at {worst['supply'][0]}, "
              f"IIP3 {worst['iip3'][1]['iip3_dbm']:.2f} dBm at {worst['iip3'][0]}, "
              f"P1dB {worst['p1db'][1]['p1db_dbm']:.2f} dBm at {worst['p1db'][0]}."]

    # the sampled and the tt-only rows
    found = simulate("isolation", "tt", samples=SAMPLES)["tt"]
    isolation = {index: take(found, index, ("lo_if_db",), "isolation")["lo_if_db"] for index in found}
    if len(isolation) != SAMPLES:
        raise StudyError(f"isolation at tt gave {len(isolation)} samples, not {SAMPLES}")
    index, least = min(isolation.items(), key=lambda item: item[1])
    worst["isolation"] = (f"tt sample {index}", {"lo_if_db": least})
    typical = take(corners, "tt", ("iip3_dbm", "p1db_dbm"), "twotone")
    compression = typical["p1db_dbm"]
    typical = typical["iip3_dbm"]
    lines += ["", f"LO-to-IF isolation at tt, worst of {SAMPLES} samples: {least:.2f} dB (sample {index}). "
              f"Input P1dB at tt: {compression:.2f} dBm, {typical - compression:.2f} dB below IIP3 there."]
    failures = []
    for name, figure, bound, low in SCHEMATIC_TARGETS:
        corner, values = worst[name]
        if (values[figure] < bound) if low else (values[figure] > bound):
            failures.append(f"{name} {values[figure]:.2f} at {corner} misses the schematic target {bound}")
    return lines, failures


# ------------------------------------------------------------------
# Isolation at the cold corners, with the leak estimated by hand
# ------------------------------------------------------------------

COLD_CORNERS = ("tt", "ff_cold_high", "ss_cold_low_rchigh", "fs_cold_high")
SAMPLES = 30
ESTIMATE_DB = 1.5                 # hand estimate of the worst seed against the bench


def spec_rows(config=CONFIG):
    """The [[spec]] rows of a configuration, over the included files, by name."""
    rows = {}
    for _, values in configuration(config):
        for row in values.get("spec", []):
            rows[row.get("name")] = row
    return rows


def row_limit(name, bound, config=CONFIG):
    row = spec_rows(config).get(name)
    value = None if row is None else row.get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"{config} holds no {bound} limit for the row {name}")
    return float(row[bound])


def leak_estimate_db(lo_amplitude, figures):
    """LO over (4/pi) dI RL |H_IF| from one sample's operating point, in dB."""
    load, _ = loads(figures)
    leak = 4 / math.pi * abs(figures["imbalance"]) * load * figures["if_response"]
    if not leak > 0:
        raise StudyError("the operating point shows no current imbalance, so it predicts no leak")
    return analysis.decibels(2 * lo_amplitude / leak)


def percentile_exceeded(values, share=0.95):
    """The value that the given share of the samples reach or exceed (linear between samples)."""
    return float(np.percentile(values, 100 * (1 - share)))


def cold_table(simulate=simulate, lo_amplitude=None):
    limit = row_limit("lo_if_isolation", "min")
    lo_amplitude = analysis.bench_parameters()["vlo"] if lo_amplitude is None else lo_amplitude
    lines = ["| Corner | samples | worst (dB) | worst sample | 95% reach (dB) | below the limit |",
             "|---|---|---|---|---|---|"]
    failures, worst_at = [], {}
    for corner in COLD_CORNERS:
        found = simulate("isolation", corner, samples=SAMPLES)[corner]
        values = {index: take(found, index, ("lo_if_db",), "isolation")["lo_if_db"] for index in found}
        if len(values) != SAMPLES:
            raise StudyError(f"isolation at {corner} gave {len(values)} samples, not {SAMPLES}")
        index, worst = min(values.items(), key=lambda item: item[1])
        below = sum(value < limit for value in values.values())
        worst_at[corner] = (index, worst)
        lines.append(f"| {corner} | {len(values)} | {worst:.2f} | {index} | "
                     f"{percentile_exceeded(list(values.values())):.2f} | {below} |")
        if below:
            failures.append(f"{below} of {len(values)} samples at {corner} read below {limit:g} dB, "
                            f"the worst {worst:.2f} dB (sample {index})")

    # the worst tt seed against (4/pi) dI RL |H_IF(855 MHz)| from its own operating point
    index, worst = worst_at["tt"]
    operating = simulate("analytic", "tt", samples=SAMPLES)["tt"]
    figures = take(operating, index, LOAD_FIGURES + ("imbalance", "if_response"), "analytic")
    estimate = leak_estimate_db(lo_amplitude, figures)
    load, _ = loads(figures)
    lines += ["", f"Hand estimate of the worst tt sample ({index}): dI {abs(figures['imbalance']) * 1e6:.2f} uA, "
              f"RL {load:.0f} ohm, |H_IF(855 MHz)| {figures['if_response']:.4f}, so "
              f"{estimate:.2f} dB against {worst:.2f} dB from the bench ({estimate - worst:+.2f} dB)."]
    if abs(estimate - worst) > ESTIMATE_DB:
        failures.append(f"the hand estimate {estimate:.2f} dB lies {estimate - worst:+.2f} dB from the bench's "
                        f"{worst:.2f} dB, more than {ESTIMATE_DB} dB")
    return lines, failures


# ------------------------------------------------------------------
# LO amplitude sweep beside the reference mixer
# ------------------------------------------------------------------

LO_AMPLITUDES = (0.1, 0.15, 0.2, 0.25)

# Table 1 of "A 900 MHz High Gain Low Noise Figure Down Converter Mixer for
# Wireless Applications": V_LO against IIP3 (dBm) and conversion gain (dB)
REFERENCE_SWEEP = {0.1: (-3.253, 7.593), 0.15: (-8.855, 11.702), 0.2: (-12.287, 13.039), 0.25: (-23.772, 13.468)}


def trend(values):
    steps = np.diff(values)
    if np.all(steps > 0):
        return "rises"
    if np.all(steps < 0):
        return "falls"
    return "is not monotonic"


def losweep_table(simulate=simulate):
    at = ("vlo=" + ",".join(f"{value:g}" for value in LO_AMPLITUDES),)
    gains = simulate("conversion", "tt", at=at)
    intercepts = simulate("twotone", "tt", at=at)
    lines = ["| vlo (V) | gain (dB) | reference gain (dB) | IIP3 (dBm) | reference IIP3 (dBm) | IM3 slope |",
             "|---|---|---|---|---|---|"]
    gain_values, iip3_values = [], []
    for amplitude in LO_AMPLITUDES:
        gain = take(gains, label(gains, "tt", "vlo", amplitude), ("gain_db",), "conversion")["gain_db"]
        figures = take(intercepts, label(intercepts, "tt", "vlo", amplitude), ("iip3_dbm", "im3_slope"), "twotone")
        reference_iip3, reference_gain = REFERENCE_SWEEP[amplitude]
        gain_values.append(gain)
        iip3_values.append(figures["iip3_dbm"])
        lines.append(f"| {amplitude:g} | {gain:.2f} | {reference_gain:.2f} | {figures['iip3_dbm']:.2f} "
                     f"| {reference_iip3:.2f} | {figures['im3_slope']:.2f} |")
    reference_gains = [REFERENCE_SWEEP[amplitude][1] for amplitude in LO_AMPLITUDES]
    reference_iip3 = [REFERENCE_SWEEP[amplitude][0] for amplitude in LO_AMPLITUDES]
    lines += ["", f"From {LO_AMPLITUDES[0]:g} to {LO_AMPLITUDES[-1]:g} V the gain here {trend(gain_values)} from "
              f"{gain_values[0]:.2f} to {gain_values[-1]:.2f} dB, and the reference's {trend(reference_gains)} from "
              f"{reference_gains[0]:.2f} to {reference_gains[-1]:.2f} dB.",
              f"IIP3 here {trend(iip3_values)} from {iip3_values[0]:.2f} to {iip3_values[-1]:.2f} dBm, and the "
              f"reference's {trend(reference_iip3)} from {reference_iip3[0]:.2f} to {reference_iip3[-1]:.2f} dBm."]
    return lines, []


# ------------------------------------------------------------------
# Settling of the bias network
# ------------------------------------------------------------------

DRIFT_ERROR_PCT = 5.0             # formula against the fitted drift
LONG_SETTLING = 30                # time constants of the reference run of review case DR5
DR5_CORNERS = ("ff_cold_high", "fs_cold_high")
DR5_SLOPE = (2.9, 3.1)
DR5_IIP3_DB = 0.5


def settling_table(simulate=simulate):
    found = simulate("drift")
    lines = ["| Corner | (Rb + 2 Zref)(Cc + Cgg) (ns) | fitted drift (ns) | difference (%) |", "|---|---|---|---|"]
    failures = []
    for corner in found:
        figures = take(found, corner, ("tau_formula_ns", "tau_drift_ns", "tau_error_pct"), "drift")
        lines.append(f"| {corner} | {figures['tau_formula_ns']:.1f} | {figures['tau_drift_ns']:.1f} "
                     f"| {figures['tau_error_pct']:+.2f} |")
        if abs(figures["tau_error_pct"]) > DRIFT_ERROR_PCT:
            failures.append(f"the formula misses the drift at {corner} by {figures['tau_error_pct']:+.2f}%")

    lines += ["", "| Corner | settling (tau) | IM3 slope | IIP3 (dBm) |", "|---|---|---|---|"]
    for corner in DR5_CORNERS:
        runs = simulate("twotone", corner, at=(f"settle_constants=3,{LONG_SETTLING}",))
        short = take(runs, label(runs, corner, "settle_constants", 3), ("iip3_dbm", "im3_slope"), "twotone")
        long = take(runs, label(runs, corner, "settle_constants", LONG_SETTLING), ("iip3_dbm", "im3_slope"),
                    "twotone")
        for constants, figures in ((3, short), (LONG_SETTLING, long)):
            lines.append(f"| {corner} | {constants} | {figures['im3_slope']:.3f} | {figures['iip3_dbm']:.3f} |")
            if not DR5_SLOPE[0] <= figures["im3_slope"] <= DR5_SLOPE[1]:
                failures.append(f"IM3 slope {figures['im3_slope']:.3f} at {corner} after {constants} tau")
        if abs(short["iip3_dbm"] - long["iip3_dbm"]) > DR5_IIP3_DB:
            failures.append(f"IIP3 after 3 tau lies {short['iip3_dbm'] - long['iip3_dbm']:+.3f} dB from the run "
                            f"after {LONG_SETTLING} tau at {corner}")
    return lines, failures


def swap_post(folder):
    """The IF sign of each case of the swap bench."""
    folder = Path(folder)
    tau, _ = analysis.read_settling(folder)
    time, vectors = analysis.read_wrdata(folder / "swap.txt", 12)
    record = analysis.Record(time, analysis.IF_PERIOD, tau)
    phases = {}
    cases = [f"{case}_{phase}" for case in EXPECTED_SIGNS for phase in (0, 90)]
    for index, case in enumerate(cases):
        output = vectors[2 * index] - vectors[2 * index + 1]
        phases[case] = math.degrees(np.angle(record.phasors(output, analysis.IF)[1]))
    return {f"sign_{case}": sign(phases[f"{case}_0"], phases[f"{case}_90"]) for case in EXPECTED_SIGNS}


def write(name, target, title, table, failures):
    text = [f"# {name}", "", f"{title} Commit {commit()}, `make {target}` on the schematic.", "", *table, ""]
    if failures:
        text += ["The entries below missed their bounds.", ""] + [f"- {failure}" for failure in failures]
    else:
        text.append("Every entry met its bound.")
    Path("runs").mkdir(exist_ok=True)
    Path("runs", f"{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["analytic"]:
            table, failures = analytic_table()
            write("analytic_gain", "analytic", "Analytic gain and largest load against the FFT gain.", table, failures)
        elif argv == ["swap"]:
            table, failures = swap_table()
            write("rf_lo_swap", "swap", "Sign of the IF offset from two RF phases 90 degrees apart.", table, failures)
        elif argv == ["schematic"]:
            table, failures = schematic_table()
            write("mixer_schematic", "results", "The mixer's rows on the schematic at every CI corner, with the "
                  "design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz, "
                  "isolation 38 dB).", table, failures)
        elif argv == ["cold"]:
            table, failures = cold_table()
            write("isolation_cold", "mc-cold", f"LO-to-IF isolation of the same {SAMPLES} seeds at tt and at the "
                  "cold CI corners (design review case R2-1).", table, failures)
        elif argv == ["losweep"]:
            table, failures = losweep_table()
            write("lo_sweep", "losweep", "Gain and IIP3 at tt against the LO amplitude, beside Table 1 of \"A 900 MHz "
                  "High Gain Low Noise Figure Down Converter Mixer for Wireless Applications\".", table, failures)
        elif argv == ["settling"]:
            table, failures = settling_table()
            write("bias_settling", "settling", "Bias time constant from the formula against the fitted drift at "
                  "every CI corner, and the two-tone bench after 3 and 30 time constants.", table, failures)
        elif argv == ["swap-post"]:
            for name, value in swap_post(os.environ.get("SIGNOFF_DIR", ".")).items():
                print(f"{name} = {value}")
            return 0
        else:
            print("usage: python -m pangem.study analytic|swap|schematic|cold|losweep|settling|swap-post",
                  file=sys.stderr)
            return 2
    except (StudyError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
