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


def simulate(bench, corner=None, config=CONFIG, at=()):
    """Figures by corner from `signoff sim` on the schematic."""
    command = ["signoff", "sim", config, bench, "--schematic"] + (["--corner", corner] if corner else [])
    for entry in at:
        command += ["--at", entry]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"signoff sim {bench} failed (exit {run.returncode}): "
                         f"{(run.stdout + run.stderr).strip()[-600:]}")
    found = parse(bench, run.stdout)
    if not found:
        raise StudyError(f"signoff sim {bench} printed no figures: {(run.stdout + run.stderr).strip()[-600:]}")
    return found


def take(found, corner, names, bench):
    """The named figures of one corner, each of which the bench must have printed."""
    if corner not in found:
        raise StudyError(f"signoff sim {bench} printed nothing at {corner}")
    missing = [name for name in names if name not in found[corner]]
    if missing:
        raise StudyError(f"signoff sim {bench} printed no {', '.join(missing)} at {corner}")
    return found[corner]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "pangem", "signoff"],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "") if head else "no commit"


# ------------------------------------------------------------------
# Corners and points of a configuration
# ------------------------------------------------------------------

def corner_table(config):
    """Process, passive corners, supply and temperature of each corner, over the included files."""
    corners, pending, seen = {}, [Path(config)], set()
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
}
SCHEMATIC_TARGETS = (("gain", "gain_db", 8.6, True), ("noise", "noise_nv", 3.5, False),
                     ("bandwidth", "bw_mhz", 100.0, True))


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
    corners = {}
    for bench in SCHEMATIC_FIGURES:
        for corner, figures in simulate(bench).items():
            corners.setdefault(corner, {}).update(figures)
    if not corners:
        raise StudyError("signoff sim printed no corner for the schematic table")

    # both benches at every corner
    for corner in corners:
        for bench, names in SCHEMATIC_FIGURES.items():
            take(corners, corner, names, bench)

    lines = ["| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz "
             "| FFT floor (dB) | RF at the pin (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, values in corners.items():
        lines.append(f"| {corner} | {values['gain_db']:.2f} | {values['gain_single_ended_db']:.3f} "
                     f"| {values['gain_balanced_db']:.3f} | {values['supply_ma']:.3f} | {values['noise_nv']:.3f} "
                     f"| {values['bw_mhz']:.1f} | {values['floor_db']:.1f} | {values['rf_pin_mv']:.3f} |")

    # worst corner of each row
    worst = {
        "gain": min(corners.items(), key=lambda item: item[1]["gain_db"]),
        "noise": max(corners.items(), key=lambda item: item[1]["noise_nv"]),
        "bandwidth": min(corners.items(), key=lambda item: item[1]["bw_mhz"]),
        "supply": max(corners.items(), key=lambda item: item[1]["supply_ma"]),
    }
    lines += ["", f"Worst of each row: gain {worst['gain'][1]['gain_db']:.2f} dB at {worst['gain'][0]}, "
              f"noise {worst['noise'][1]['noise_nv']:.3f} nV/rtHz at {worst['noise'][0]}, "
              f"bandwidth {worst['bandwidth'][1]['bw_mhz']:.1f} MHz at {worst['bandwidth'][0]}, "
              f"supply {worst['supply'][1]['supply_ma']:.3f} mA at {worst['supply'][0]}."]
    failures = []
    for name, figure, bound, low in SCHEMATIC_TARGETS:
        corner, values = worst[name]
        if (values[figure] < bound) if low else (values[figure] > bound):
            failures.append(f"{name} {values[figure]:.3g} at {corner} misses the schematic target {bound}")
    return lines, failures


def swap_post(folder, parameters=None):
    """The IF sign of each case of the swap bench."""
    parameters = analysis.bench_parameters() if parameters is None else parameters
    time, vectors = analysis.read_wrdata(Path(folder) / "swap.txt", 12)
    span = analysis.SPAN
    start = analysis.settle(parameters)
    phases = {}
    cases = [f"{case}_{phase}" for case in EXPECTED_SIGNS for phase in (0, 90)]
    for index, case in enumerate(cases):
        output = vectors[2 * index] - vectors[2 * index + 1]
        phasor = analysis.tone(analysis.window(time, output, start, span), analysis.IF, span)
        phases[case] = math.degrees(np.angle(phasor))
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
                  "design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz).", table, failures)
        elif argv == ["swap-post"]:
            for name, value in swap_post(os.environ.get("SIGNOFF_DIR", ".")).items():
                print(f"{name} = {value}")
            return 0
        else:
            print("usage: python -m pangem.study analytic|swap|schematic|swap-post", file=sys.stderr)
            return 2
    except (StudyError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
