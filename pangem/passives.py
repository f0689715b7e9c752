# ==================================================================
# passives.py  Extracted resistor and MiM arrays against the kit
# ==================================================================
import argparse
import math
import subprocess
import sys
from pathlib import Path

from . import design
from .study import StudyError, parse
from .study.common import jobs

CONFIG = "signoff/mixer.toml"
BENCH = "passives"
REPORT = Path("runs/passives.md")
TOLERANCE = 0.05          # extracted against the model's value
RATIO_TOLERANCE = 0.01    # the reference's chain against 30 times a side
RATIO = 30

# Figure, the cell it measures, the drawn width and length of one unit, how many units and how
# they are joined. The hand figure is the kit's model equation for that width and length.
RESISTORS = [
    ("load_ohm",           "load_pair",   1.41, 1.3,  1, "series"),
    ("side_a_ohm",         "degen_array", 5.73, 0.51, 10, "parallel"),
    ("side_b_ohm",         "degen_array", 5.73, 0.51, 10, "parallel"),
    ("chain_ohm",          "degen_array", 5.73, 0.51, 3, "series"),
    ("bias_ohm",           "bias_pair",   0.35, 8.0,  1, "series"),
    ("sense_ohm",          "sense_pair",  0.35, 20.0, 1, "series"),
    ("small_ohm",          "res_small",   0.35, 2.0,  2, "parallel"),
    ("large_chain_ohm",    "res_large",   2.85, 10.0, 4, "series"),
    ("large_parallel_ohm", "res_large",   2.85, 10.0, 4, "parallel"),
]
CAPACITORS = [
    ("couple_pf",   "couple_pair",  60.0, 30.0, 2),
    ("decouple_pf", "decouple_cap", 20.0, 20.0, 1),
    ("small_pf",    "cap_small",    5.0,  5.0,  2),
    ("large_pf",    "cap_large",    40.0, 40.0, 4),
]


def hand(figure):
    """The model's value of a figure from its drawn sizes, in ohm or pF."""
    for name, _, width, length, count, joined in RESISTORS:
        if name == figure:
            unit = design.res_high_po(width, length)
            return unit * count if joined == "series" else unit / count
    for name, _, width, length, count in CAPACITORS:
        if name == figure:
            return count * design.mim_plate(width, length) * 1e12
    raise StudyError(f"no hand figure for {figure}")


def compare(figures):
    """Rows of (figure, cell, extracted, hand, deviation, limit, passed), the chain's ratio last."""
    rows = []
    for name, cell, *_ in RESISTORS + CAPACITORS:
        if name not in figures:
            raise StudyError(f"the {BENCH} bench printed no {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise StudyError(f"{name} = {value!r} is no positive number")
        expected = hand(name)
        deviation = value / expected - 1
        rows.append((name, cell, value, expected, deviation, TOLERANCE, abs(deviation) <= TOLERANCE + 1e-12))
    values = {row[0]: row[2] for row in rows}
    expected = RATIO * values["side_a_ohm"]
    deviation = values["chain_ohm"] / expected - 1
    rows.append(("chain_over_side", "degen_array", values["chain_ohm"], expected, deviation, RATIO_TOLERANCE,
                 abs(deviation) <= RATIO_TOLERANCE + 1e-12))
    return rows


def table(rows, commit):
    lines = [f"Run passives at commit {commit}: `make passives`, the {BENCH} bench on the extracted "
             f"netlists at tt through signoff sim.", "",
             "| Figure | Cell | Extracted | Hand | Deviation | Limit | Result |",
             "|---|---|---|---|---|---|---|"]
    for name, cell, value, expected, deviation, limit, passed in rows:
        lines.append(f"| {name} | {cell} | {value:.5g} | {expected:.5g} | {100 * deviation:+.2f}% | "
                     f"{100 * limit:.0f}% | {'met' if passed else 'MISSED'} |")
    return "\n".join(lines) + "\n"


def simulate(bench, config=CONFIG):
    """Figures of a bench at tt on the extracted netlists, through signoff sim."""
    command = ["signoff", "sim", config, bench, "--corner", "tt"] + (["-j", str(jobs())] if jobs() else [])
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"signoff sim {bench} failed (exit {run.returncode}): "
                         f"{(run.stdout + run.stderr).strip()[-600:]}")
    found = parse(bench, run.stdout)
    if "tt" not in found:
        raise StudyError(f"signoff sim {bench} printed no figures at tt")
    return found["tt"]


def report(rows, title, text, path, record, what):
    """Print a comparison's table, write it where asked, and give the exit status."""
    print(text, end="")
    if record:
        path.write_text(f"# {title}\n\n" + text)
    missed = [row[0] for row in rows if not row[-1]]
    if missed:
        print(f"{what}: {len(missed)} of {len(rows)} figures missed: {', '.join(missed)}", file=sys.stderr)
        return 1
    print(f"{what}: {len(rows)} of {len(rows)} figures within their limits")
    return 0


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    return found or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pangem.passives")
    parser.add_argument("--record", action="store_true", help=f"write the table to {REPORT}")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(simulate(BENCH))
    except (StudyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(rows, "Passive arrays against the kit's model", table(rows, commit()), REPORT,
                  arguments.record, "passives")


if __name__ == "__main__":
    sys.exit(main())
