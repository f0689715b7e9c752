# ==================================================================
# bipolar.py  Extracted pnp arrays against the kit's model
# ==================================================================
import argparse
import math
import re
import sys
from pathlib import Path

from . import design
from .passives import commit, report, simulate
from .study import StudyError

BENCH = "pnp"
REPORT = Path("runs/pnp.md")
EXTRACTED = Path("build/extracted")
RATIO_TOLERANCE = 0.001   # saturation currents against the drawn emitter areas
DELTA_TOLERANCE = 0.03    # delta-VBE against n kT/q ln(ratio)
CELSIUS = 27.0

# Figure prefix, the cell it measures, and the emitter nets of its single and its many units
ARRAYS = [
    ("small", "pnp_octet",       "ea", "eb"),
    ("large", "pnp_octet_large", "ea", "eb"),
]
MODEL = re.compile(r"^sky130_fd_pr__pnp_05v5_W(\d+)p(\d+)L(\d+)p(\d+)$")


def emitters(path, cell):
    """Emitter area and side of every pnp_05v5 of an extracted netlist, by emitter net."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: extracted netlist is missing")
    found, inside = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx" and "pnp_05v5" in line:
            match = MODEL.match(words[4]) if len(words) >= 5 else None
            if not match:
                raise StudyError(f"{path}:{number}: unreadable pnp_05v5 line {line.strip()!r}")
            width = float(f"{match[1]}.{match[2]}")
            length = float(f"{match[3]}.{match[4]}")
            if abs(width - length) > 1e-9:
                raise StudyError(f"{path}:{number}: emitter {width} x {length} um is no square")
            net = words[3].split("__")[0]
            area, side = found.get(net, (0.0, width))
            if abs(side - width) > 1e-9:
                raise StudyError(f"{path}:{number}: emitters of {net} differ in size")
            found[net] = (area + width * length, width)
    if not found:
        raise StudyError(f"{path}: no pnp_05v5 in {cell}")
    return found


def compare(figures, drawn):
    """Rows of (figure, cell, measured, hand, deviation, limit, passed).

    drawn maps each prefix to (emitter side, the many units' emitter area over the single's).
    """
    rows = []
    for prefix, cell, *_ in ARRAYS:
        side, ratio = drawn[prefix]
        for name in (f"{prefix}_is_ratio", f"{prefix}_delta_vbe_mv"):
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise StudyError(f"the {BENCH} bench gave no positive number for {name}, but {value!r}")
        if ratio <= 1:
            raise StudyError(f"{cell}: the many units' emitter area is {ratio:.4g} times the single's")
        measured = figures[f"{prefix}_is_ratio"]
        rows.append((f"{prefix}_is_ratio", cell, measured, ratio, measured / ratio - 1, RATIO_TOLERANCE,
                     abs(measured / ratio - 1) <= RATIO_TOLERANCE + 1e-12))
        expected = design.emission(side, CELSIUS) * design.thermal_voltage(CELSIUS) * math.log(ratio) * 1e3
        measured = figures[f"{prefix}_delta_vbe_mv"]
        rows.append((f"{prefix}_delta_vbe_mv", cell, measured, expected, measured / expected - 1, DELTA_TOLERANCE,
                     abs(measured / expected - 1) <= DELTA_TOLERANCE + 1e-12))
    return rows


def drawn_ratios(folder=EXTRACTED):
    """Each array's emitter side and the area ratio of its two groups, from the extracted netlists."""
    found = {}
    for prefix, cell, single, many in ARRAYS:
        groups = emitters(Path(folder) / f"{cell}.spice", cell)
        for net in (single, many):
            if net not in groups:
                raise StudyError(f"{cell}: no pnp_05v5 has its emitter on {net}")
        found[prefix] = (groups[single][1], groups[many][0] / groups[single][0])
    return found


def table(rows, commit_name):
    lines = [f"Run pnp at commit {commit_name}: `make pnp`, the {BENCH} bench on the extracted netlists at tt "
             f"through signoff sim. The hand figure of a ratio is the drawn emitter area of the eight units over "
             f"the one's, counted from the extracted devices, and of a delta-VBE n kT/q ln(ratio) at "
             f"{CELSIUS:g} C with n from the kit's model.", "",
             "| Figure | Cell | Simulated | Hand | Deviation | Limit | Result |",
             "|---|---|---|---|---|---|---|"]
    for name, cell, value, expected, deviation, limit, passed in rows:
        lines.append(f"| {name} | {cell} | {value:.5g} | {expected:.5g} | {100 * deviation:+.3f}% | "
                     f"{100 * limit:g}% | {'met' if passed else 'MISSED'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pangem.bipolar")
    parser.add_argument("--record", action="store_true", help=f"write the table to {REPORT}")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(simulate(BENCH), drawn_ratios())
    except (StudyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(rows, "pnp arrays against the kit's model", table(rows, commit()), REPORT, arguments.record,
                  "pnp")


if __name__ == "__main__":
    sys.exit(main())
