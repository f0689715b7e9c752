# ==================================================================
# cold.py  Isolation at the cold corners against a hand estimate
# ==================================================================
import math

import numpy as np

from .. import analysis
from .analytic import LOAD_FIGURES, loads
from .common import SAMPLES, StudyError, row_limit, simulate, take

COLD_CORNERS = ("tt", "ff_cold_high", "ss_cold_low_rchigh", "fs_cold_high")
ESTIMATE_DB  = 1.5                # hand estimate of the worst seed against the bench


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
