# ==================================================================
# study.py  Analytic gain, largest load and IF sign studies
# ==================================================================
import math
import os
import re
import subprocess
import sys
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

def simulate(bench, corner=None, config=CONFIG, at=()):
    """Figures by corner from `signoff sim` on the schematic."""
    command = ["signoff", "sim", config, bench, "--schematic"] + (["--corner", corner] if corner else [])
    for entry in at:
        command += ["--at", entry]
    run = subprocess.run(command, capture_output=True, text=True)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(rf"^{bench} (.+?): (.*)$", line)
        if match:
            found[match[1]] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", match[2])}
    if run.returncode != 0 or not found:
        raise StudyError(f"signoff sim {bench} failed (exit {run.returncode}): "
                         f"{(run.stdout + run.stderr).strip()[-600:]}")
    return found


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "pangem", "signoff"],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "") if head else "no commit"


def loads(figures):
    load = figures["drop"] / figures["load_current"]
    return load, largest_load(figures["supply"], figures["tail"], figures["switch_vdsat"], figures["core_current"])


def analytic_table():
    fft = simulate("conversion", "tt")["tt"]["gain_db"]
    lines, failures = [], []
    for corner, figures in simulate("analytic").items():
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

    # every point of the full-corner set, for the load against RLmax
    margins = []
    for point, figures in simulate("analytic", config=FULL_CONFIG, at=FULL_POINTS).items():
        load, rlmax = loads(figures)
        margins.append((rlmax / load - 1, point, load, rlmax))
        if load >= rlmax:
            failures.append(f"RL {load:.0f} ohm is not below RLmax {rlmax:.0f} ohm at {point}")
    margin, point, load, rlmax = min(margins)
    summary = (f"Over the {len(margins)} points of the full-corner set the least margin of RLmax over RL is "
               f"{100 * margin:.1f}%, at {point} (RL {load:.0f} ohm, RLmax {rlmax:.0f} ohm).")
    return header + lines + ["", summary], failures


def swap_table():
    figures = simulate("swap", "tt")["tt"]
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


def schematic_table():
    """Every row's figure on the schematic at every corner of the CI configuration."""
    corners = {}
    for bench in ("conversion", "static"):
        for corner, figures in simulate(bench).items():
            corners.setdefault(corner, {}).update(figures)
    lines = ["| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz "
             "| FFT floor (dB) |", "|---|---|---|---|---|---|---|---|"]
    for corner, f in corners.items():
        lines.append(f"| {corner} | {f['gain_db']:.2f} | {f['gain_single_ended_db']:.3f} "
                     f"| {f['gain_balanced_db']:.3f} | {f['supply_ma']:.3f} | {f['noise_nv']:.3f} "
                     f"| {f['bw_mhz']:.1f} | {f['floor_db']:.1f} |")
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
    for name, figure, bound, low in (("gain", "gain_db", 8.6, True), ("noise", "noise_nv", 3.5, False),
                                     ("bandwidth", "bw_mhz", 100.0, True)):
        corner, values = worst[name]
        if (values[figure] < bound) if low else (values[figure] > bound):
            failures.append(f"{name} {values[figure]:.3g} at {corner} misses the schematic target {bound}")
    return lines, failures


def swap_post(folder):
    """Figures of the swap bench: the IF sign of each case."""
    parameters = analysis.bench_parameters()
    time, vectors = analysis.read_wrdata(Path(folder) / "swap.txt", 12)
    span = analysis.SPAN
    start = parameters["tsettle"]
    phases = {}
    for index, case in enumerate((f"{c}_{p}" for c in EXPECTED_SIGNS for p in (0, 90))):
        output = vectors[2 * index] - vectors[2 * index + 1]
        phasor = analysis.tone(analysis.window(time, output, start, span), analysis.IF, span)
        phases[case] = math.degrees(np.angle(phasor))
    return {f"sign_{case}": sign(phases[f"{case}_0"], phases[f"{case}_90"]) for case in EXPECTED_SIGNS}


def write(name, target, title, table, failures):
    text = [f"# {name}", "", f"{title} Commit {commit()}, `make {target}` on the schematic.", "", *table, ""]
    text.append("Every entry met its bound." if not failures else "Misses: " + "; ".join(failures) + ".")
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
