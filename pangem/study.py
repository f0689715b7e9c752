# ==================================================================
# study.py  Analytic gain, largest load and IF sign studies
# ==================================================================
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import analysis
from .analysis import AnalysisError
from .design import SECOND_TONE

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


def run_figures(run, what):
    """Figures of one run folder, from the run log and the post log that signoff sim leaves there."""
    logs = [run / name for name in ("run.log", "post.log") if (run / name).is_file()]
    if not logs:
        raise StudyError(f"{run}: signoff sim left no log of {what}")
    figures = {}
    for log in logs:
        figures.update(log_figures(log.read_text(errors="replace")))
    return figures


def sample_figures(config, bench, corner, count, root=Path("build/signoff")):
    """Figures of every mismatch sample at one corner, from the logs that signoff sim leaves."""
    folder = root / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    found = {index: run_figures(folder / f"{corner}_sample_{index}", f"sample {index} at {corner}")
             for index in range(1, count + 1)}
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


def source_path_ohm(path=Path("build/extracted/gm_pair.spice")):
    """The extracted source path of the transconductor, the mean of its two sides."""
    from . import network
    try:
        netlist = network.read(path, "gm_pair")
        return sum(network.terminal_resistance(netlist, net, "source") for net in ("sa", "sb")) / 2
    except network.NetworkError as error:
        raise StudyError(f"no source path of gm_pair: {error}") from None


def analytic_table(simulate=simulate, full_config=FULL_CONFIG, source_path=source_path_ohm):
    fft = take(simulate("conversion", "tt"), "tt", ("gain_db",), "conversion")["gain_db"]
    path = source_path()
    found = simulate("analytic")
    if "tt" not in found:
        raise StudyError("signoff sim analytic printed nothing at tt, so the FFT gain has no analytic gain to meet")

    # the CI corners, with the FFT gain against the analytic gain at tt
    lines, failures = [], []
    for corner in found:
        figures = take(found, corner, LOAD_FIGURES + GAIN_FIGURES, "analytic")
        load, rlmax = loads(figures)
        gain = analytic_gain_db(figures["gm"], figures["degeneration"], load, figures["divider"])
        laid = analytic_gain_db(figures["gm"], figures["degeneration"] + path, load, figures["divider"])
        row = f"| {corner} | {load:.0f} | {rlmax:.0f} | {'yes' if load < rlmax else 'NO'} | {gain:.2f} | {laid:.2f} |"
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
    header = [f"The layout's source path, {path:.3f} ohm a side in the extraction of gm_pair, counts with the "
              "degeneration in the analytic gain of the layout. The window holds the schematic's FFT gain to the "
              "analytic gain without it.", "",
              "| Corner | RL (ohm) | RLmax (ohm) | RL below RLmax | analytic gain (dB) | with the source path (dB) "
              "| FFT gain (dB) | gap (dB) | window -5 to +0.5 dB |", "|---|---|---|---|---|---|---|---|---|"]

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


# ------------------------------------------------------------------
# Timed runs of one bench, each in its own folder
# ------------------------------------------------------------------

RUN_ROOT = Path("build/signoff/hybrid_study")
CORES = 4                         # simulations at once, one core each


@dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    netlist: str = "mixer"
    at: tuple = ()
    samples: int = 0
    tag: str = ""

    @property
    def folder(self):
        return RUN_ROOT / ".".join(filter(None, (self.netlist, self.bench, self.corner, self.tag)))

    def command(self, config=CONFIG):
        command = ["signoff", "sim", config, self.bench, "--schematic", "--corner", self.corner, "-j", "1",
                   "-D", f"netlist={self.netlist}", "--out", str(self.folder)]
        for entry in self.at:
            command += ["--at", entry]
        if self.samples:
            command += ["--samples", str(self.samples)]
        return command


@dataclass
class Outcome:
    job: Job
    figures: dict = None          # by name, or by sample and name
    seconds: float = math.nan     # wall clock of the whole run
    error: str = ""
    commit: str = ""
    load: float = math.nan        # machine load average at the end of the run

    @property
    def per_run(self):
        return self.seconds / max(self.job.samples, 1)


def run_folders(job):
    """The run folders that signoff sim left for a job, one per sample or one in all."""
    folder = job.folder / "spec" / job.bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not job.samples:
        if len(runs) != 1:
            raise StudyError(f"{folder}: {len(runs)} run folders where one is expected")
        return {None: runs[0]}
    found = {}
    for path in runs:
        match = re.fullmatch(r".+_sample_(\d+)", path.name)
        if not match or int(match[1]) in found:
            raise StudyError(f"{folder}: run folder {path.name} is no single sample")
        found[int(match[1])] = path
    if sorted(found) != list(range(1, job.samples + 1)):
        raise StudyError(f"{folder}: samples {sorted(found)} where 1 to {job.samples} are expected")
    return found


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


def outcome(job, record):
    """Figures of a finished job from what signoff sim printed and left."""
    if record["returncode"] != 0:
        return Outcome(job, seconds=record["seconds"], error=f"signoff sim {job.bench} on {job.netlist} at "
                       f"{job.corner} failed (exit {record['returncode']}): "
                       f"{' '.join((record['stdout'] + record['stderr']).split())[-400:]}")
    if job.samples:
        figures = {index: run_figures(folder, f"sample {index}") for index, folder in run_folders(job).items()}
        return Outcome(job, figures, record["seconds"])
    found = parse(job.bench, record["stdout"])
    if len(found) != 1:
        return Outcome(job, seconds=record["seconds"], error=f"signoff sim {job.bench} on {job.netlist} at "
                       f"{job.corner} printed {len(found)} result lines where one is expected")
    return Outcome(job, next(iter(found.values())), record["seconds"])


def with_commit(result, record):
    result.commit = record.get("commit") or "an unnamed commit"
    result.load = record.get("load", math.nan)
    return result


def run(job, recorded=False):
    """One job through signoff sim, timed, or read back from the record that its last run left."""
    record_path = job.folder / "study.json"
    try:
        if recorded:
            try:
                record = json.loads(record_path.read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"{record_path}: no record of the run ({error})") from None
            if not isinstance(record, dict) or record.get("command") != job.command():
                raise StudyError(f"{record_path}: recorded for another command")
            if not {"seconds", "returncode", "stdout", "stderr"} <= set(record):
                raise StudyError(f"{record_path}: the record lacks its time, exit status or output")
        else:
            start = time.monotonic()
            process = subprocess.run(job.command(), capture_output=True, text=True)
            record = {"command": job.command(), "commit": commit(), "seconds": time.monotonic() - start,
                      "load": os.getloadavg()[0], "returncode": process.returncode, "stdout": process.stdout,
                      "stderr": process.stderr}
            job.folder.mkdir(parents=True, exist_ok=True)
            record_path.write_text(json.dumps(record, indent=1))
        return with_commit(outcome(job, record), record)
    except StudyError as error:
        return Outcome(job, error=str(error))


def run_all(jobs, recorded=False, cores=CORES):
    """Every job, the longest first, at most `cores` at once."""
    jobs = list(dict.fromkeys(jobs))
    order = sorted(jobs, key=lambda job: (job.netlist == "mixer", job.bench not in ("compression", "isolation")))
    with ThreadPoolExecutor(max_workers=cores) as pool:
        done = dict(zip(order, pool.map(lambda job: run(job, recorded), order)))
    return {job: done[job] for job in jobs}


# ------------------------------------------------------------------
# Runs of the extracted transconductor and quad
# ------------------------------------------------------------------

HYBRID = "mixer_hybrid"
HYBRID_FIGURES = {
    "conversion":  ("gain_db", "supply_ma"),
    "twotone":     ("iip3_dbm",),
    "static":      ("noise_nv", "bw_mhz"),
    "isolation":   ("lo_if_db",),
    "compression": ("p1db_dbm",),
}
ISOLATION_SAMPLES = 2             # signoff sim takes no single sample; sample 1 is judged
FINE_STEP = 1 / (64 * SECOND_TONE)
COARSE_STEP = 1 / (32 * SECOND_TONE)
STEP_CORNERS = ("tt", "ff_cold_high", "ss_cold_low_rchigh")
STEP_FIGURES = {"conversion": ("gain_db", 0.02), "twotone": ("iip3_dbm", 0.2), "isolation": ("lo_if_db", 0.2)}


def hybrid_jobs():
    return [Job(bench, "tt", netlist, samples=ISOLATION_SAMPLES if bench == "isolation" else 0)
            for netlist in ("mixer", HYBRID) for bench in HYBRID_FIGURES]


def step_jobs():
    jobs = {}
    for corner in STEP_CORNERS:
        for bench in STEP_FIGURES:
            samples = ISOLATION_SAMPLES if bench == "isolation" else 0
            jobs[corner, bench] = (Job(bench, corner, HYBRID, (f"tstep={FINE_STEP:.6g}",), samples, "step64"),
                                   Job(bench, corner, HYBRID, (f"tstep={COARSE_STEP:.6g}",), samples, "step32"))
    return jobs


SUPPLY_PCT = 2.0
GAIN_DB = 0.3
NOISE_PCT = 20.0
DRAWN_SOURCE_RATIO = 30.0
BOLTZMANN = 1.380649e-23
GATE_NETS = ("ga", "gb")
SOURCE_NETS = ("sa", "sb", "sr")


def figure(figures, name, where):
    """One named figure, which must be there and finite."""
    value = (figures or {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} gave no {name}")
    return float(value)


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
    from . import network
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


def per_run(outcomes, job):
    result = outcomes[job]
    if result.error or not math.isfinite(result.seconds):
        return None
    return result.per_run


def load_text(outcomes):
    """The spread of the machine's load average over a set of runs, as a sentence."""
    loads = [result.load for result in outcomes.values() if math.isfinite(result.load)]
    if not loads:
        return "The machine's load was not recorded."
    which = "these runs" if len(loads) == len(outcomes) else f"the {len(loads)} of {len(outcomes)} runs that recorded it"
    return (f"The machine has {os.cpu_count()} cores, shared with other work, and its one-minute load average "
            f"read {min(loads):.1f} to {max(loads):.1f} at the end of {which}.")


def seconds_text(value):
    return "not run" if value is None else f"{value:.1f}"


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
            row = []
            for netlist in ("mixer", HYBRID):
                result = outcomes[jobs[netlist, bench]]
                figures = result.figures
                if result.job.samples and figures is not None:
                    figures = figures.get(1)
                try:
                    if result.error:
                        raise StudyError(result.error)
                    values[netlist, name] = figure(figures, name, f"{bench} on {netlist} at tt")
                    row.append(f"{values[netlist, name]:.3f}")
                except StudyError as error:
                    failures.append(str(error))
                    row.append("not run")
            both = ("mixer", name) in values and (HYBRID, name) in values
            gap = f"{values[HYBRID, name] - values['mixer', name]:+.3f}" if both else ""
            label = f"{name} (sample 1)" if bench == "isolation" else name
            lines.append(f"| {label} | {row[0]} | {row[1]} | {gap} |")
    failures = list(dict.fromkeys(failures))

    # supply and gain against the schematic
    checks = ["", "## 3. Checks against the schematic", "", "The hybrid is held to the schematic by two checks.", "",
              "| Check | limit | found | result |", "|---|---|---|---|"]
    for title, name, test, limit, unit in (("supply current", "supply_ma", within_percent, SUPPLY_PCT, "%"),
                                           ("conversion gain", "gain_db", within_db, GAIN_DB, " dB")):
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
        if ("mixer", "noise_nv") in values and (HYBRID, "noise_nv") in values:
            others.append(("noise_nv of the hybrid over the schematic, sqrt(h^2 - s^2) (nV/rtHz)",
                           f"{added_noise(values[HYBRID, 'noise_nv'], values['mixer', 'noise_nv']):.3f}"))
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

REST_SECONDS = 43.0               # install, build, pytest, checker and drawn checks of the last clean .ci/run
CI_CORES = 2
BUDGET_MINUTES = 45.0
GAIN_FAULTS = ("load halved", "quad swapped")


def ci_runs(corners, samples=SAMPLES, faults=len(GAIN_FAULTS)):
    """Runs of each bench in one CI sign-off."""
    return {"conversion": corners * (1 + faults), "twotone": corners, "static": corners,
            "isolation": samples, "compression": 1}


def ci_minutes(runs, seconds, rest=REST_SECONDS, cores=CI_CORES):
    """Minutes of a whole CI run, one simulation a core."""
    missing = [bench for bench in runs if not (seconds.get(bench) or 0) > 0]
    if missing:
        raise StudyError(f"no run time of {', '.join(missing)}")
    return (sum(count * seconds[bench] for bench, count in runs.items()) / cores + rest) / 60


def allowed_conversion(runs, seconds, budget=BUDGET_MINUTES, rest=REST_SECONDS, cores=CI_CORES):
    """Seconds of a conversion run that fill the budget, every bench keeping its cost against conversion."""
    weight = ci_minutes(runs, seconds, 0.0, cores) * 60 / seconds["conversion"]
    if budget * 60 <= rest:
        raise StudyError(f"the rest of CI, {rest:g} s, leaves nothing of {budget:g} minutes")
    return (budget * 60 - rest) / weight


def ci_cost_table(outcomes):
    jobs = {(job.netlist, job.bench): job for job in outcomes}
    corners = len(corner_table(CONFIG))
    runs = ci_runs(corners)
    seconds = {netlist: {bench: per_run(outcomes, jobs[netlist, bench]) for bench in runs}
               for netlist in ("mixer", HYBRID)}
    lines = ["## 2. Runs and run time", "",
             f"One CI sign-off runs each bench as counted below, over {corners} corners. " + load_text(outcomes), "",
             "| Bench | runs | schematic (s a run) | hybrid (s a run) | ratio | hybrid (s in all) |",
             "|---|---|---|---|---|---|"]
    failures = []
    for bench, count in runs.items():
        schematic, extracted = seconds["mixer"][bench], seconds[HYBRID][bench]
        scale = f"{extracted / schematic:.1f}" if schematic and extracted else ""
        total = f"{count * extracted:.0f}" if extracted else "not run"
        lines.append(f"| {bench} | {count} | {seconds_text(schematic)} | {seconds_text(extracted)} | {scale} "
                     f"| {total} |")
    lines += ["", "## 3. Projected minutes", "",
              f"The projection divides the simulation seconds by {CI_CORES} cores and adds {REST_SECONDS:g} s "
              "for the rest of CI.", "", "| Netlist | minutes of .ci/run | budget (min) | result |",
              "|---|---|---|---|"]
    for netlist, title in (("mixer", "schematic"), (HYBRID, "hybrid")):
        try:
            minutes = ci_minutes(runs, seconds[netlist])
        except StudyError as error:
            lines.append(f"| {title} | not run | {BUDGET_MINUTES:g} | miss |")
            failures.append(f"{title}: {error}")
            continue
        passed = minutes <= BUDGET_MINUTES
        lines.append(f"| {title} | {minutes:.1f} | {BUDGET_MINUTES:g} | {'within' if passed else 'over'} |")
        if not passed:
            failures.append(f"one CI run on the {title} would take {minutes:.1f} minutes, over "
                            f"{BUDGET_MINUTES:g}")
    try:
        allowed = allowed_conversion(runs, seconds[HYBRID])
        lines += ["", f"With every bench at its measured cost against conversion, the budget allows a conversion "
                  f"run of {allowed:.0f} s on the hybrid, which measured {seconds[HYBRID]['conversion']:.0f} s."]
    except (StudyError, KeyError, TypeError):
        pass
    return lines, failures


# ------------------------------------------------------------------
# Time step of the transient benches
# ------------------------------------------------------------------

def step_agrees(fine, coarse, limit):
    gap = coarse - fine
    return abs(gap) <= limit, gap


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


def judged(outcomes):
    """The commits that a set of runs judged, as recorded when each ran."""
    found = sorted({result.commit for result in outcomes.values() if result.commit})
    if not found:
        return "no recorded commit"
    return found[0] if len(found) == 1 else "several commits (" + ", ".join(found) + ")"


def write_report(name, title, command, sections, failures, notes=(), runs="no runs"):
    text = [f"# {title}", "", "## 1. Design", "", *notes, "",
            f"The runs judged commit {runs}, and this report was written by `{command}`.", "", *sections, ""]
    text += [f"## {sum(line.startswith('## ') for line in sections) + 2}. Results", ""]
    if failures:
        text += ["The entries below missed their bounds or could not run.", ""]
        text += [f"- {failure}" for failure in failures]
    else:
        text.append("Every entry met its bound.")
    Path("runs").mkdir(exist_ok=True)
    Path("runs", f"{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def write(name, target, title, table, failures):
    text = [f"# {name}", "", f"{title} Commit {commit()}, `make {target}` on the schematic.", "", *table, ""]
    if failures:
        text += ["The entries below missed their bounds.", ""] + [f"- {failure}" for failure in failures]
    else:
        text.append("Every entry met its bound.")
    Path("runs").mkdir(exist_ok=True)
    Path("runs", f"{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


HYBRID_NOTE = ("The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the "
               "extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C "
               "parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, "
               "degeneration, coupling, bias and wiring of the mixer remain schematic.")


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
    from . import hybrid
    from .params import ParameterError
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
    table, cost_failures = ci_cost_table(outcomes)
    write_report("ci_cost", "CI cost of the extracted mixer", command, table, cost_failures, [
        HYBRID_NOTE + " The passives and wiring of the future mixer layout are not in it, so its runs will "
        "cost more than these.", "",
        f"Run times are those of the hybrid study at tt, one core a run, and the other corners are taken to cost "
        f"the same. The gain faults ({' and '.join(GAIN_FAULTS)}) rerun conversion at every corner. The rest of "
        f"CI (install, build, pytest, checker and the drawn checks) took {REST_SECONDS:g} s on the last clean "
        "`.ci/run` and was not timed again here."], judged(outcomes))
    return failures + cost_failures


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
        elif argv[:1] in (["hybrid"], ["time-step"]) and argv[1:] in ([], ["--recorded"]):
            study = hybrid_study if argv[0] == "hybrid" else step_study
            failures = study(recorded=argv[1:] == ["--recorded"])
        elif argv == ["swap-post"]:
            for name, value in swap_post(os.environ.get("SIGNOFF_DIR", ".")).items():
                print(f"{name} = {value}")
            return 0
        else:
            print("usage: python -m pangem.study analytic|swap|schematic|cold|losweep|settling|swap-post|"
                  "hybrid|time-step [--recorded]",
                  file=sys.stderr)
            return 2
    except (StudyError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
