# ==================================================================
# swap.py  IF sign of the RF and LO swap bench
# ==================================================================
import math
from pathlib import Path

import numpy as np

from .. import analysis
from .common import StudyError, simulate, take

SIGN_TOLERANCE_DEG = 30.0
EXPECTED_SIGNS     = {"normal": 1, "swapped": -1, "inverted": 1}


def sign(phase_zero, phase_quarter, tolerance=SIGN_TOLERANCE_DEG):
    """+1 where the IF phase follows a 90 degree RF step, -1 where it moves against it."""
    if phase_zero is None or phase_quarter is None:
        raise StudyError("a phase is missing")
    step = (phase_quarter - phase_zero + 180.0) % 360.0 - 180.0
    if abs(abs(step) - 90.0) > tolerance:
        raise StudyError(f"the IF phase moved {step:.1f} degrees, neither +90 nor -90")
    return 1 if step > 0 else -1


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
