# ==================================================================
# fill.py  LU fill-in of the hybrid's resistor networks, net by net
# ==================================================================
import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

from .common import CORES, RUN_ROOT, Job, StudyError, jobs as cores_from_make, judged, run, run_folders, write_report
from .hybrid import HYBRID, HYBRID_NOTE, write_hybrid

FILL_CELLS = ("gm_pair_rc", "lo_quad_rc")
FILL_ROOT  = RUN_ROOT / "fill"
STATISTICS = {"equations": r"Circuit Equations = (\d+)", "fill": r"Circuit fill-in non-zeroes = (\d+)",
              "seconds": r"Transient analysis time = ([0-9.eE+-]+)"}


# ------------------------------------------------------------------
# Shorting a net's resistors in a copy
# ------------------------------------------------------------------

def net_of(node):
    """The net of an extracted node: Magic names a net's other pieces NET__piece."""
    return node.split("__")[0]


def short(text, net=None, cell=None):
    """The netlist with every resistor of one net shorted (every net where None), in one cell or all.

    A shorted resistor's two nodes become one, named after the port where the group holds one.
    Returns the new text and the count of resistors shorted.
    """
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    lines, current, count = text.splitlines(), None, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Rr" and (cell is None or current == cell):
            if len(words) < 4:
                raise StudyError(f"resistor line {index + 1} is garbled: {line!r}")
            first, second = words[1:3]
            if net_of(first) != net_of(second) or (net is not None and net_of(first) != net):
                continue
            a, b = find((current, first)), find((current, second))
            if a != b:
                # a port name (no piece suffix) stays the group's name
                if "__" in a[1] and "__" not in b[1]:
                    a, b = b, a
                parent[b] = a
            lines[index] = "* shorted " + line
            count += 1

    current, out = None, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and words and not words[0].startswith("*"):
            line = " ".join([words[0]] + [find((current, word))[1] for word in words[1:]])
        out.append(line)
    return "\n".join(out) + "\n", count


def resistor_nets(text, cell):
    """The nets that carry resistors in one subcircuit, each once."""
    nets, current = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
        elif words[0].lower() == ".ends":
            current = None
        elif current == cell and words[0][0] in "Rr" and len(words) >= 4 and net_of(words[1]) == net_of(words[2]):
            nets.append(net_of(words[1]))
    return list(dict.fromkeys(nets))


def statistics(log):
    """Equations, fill-ins and transient seconds from `rusage all`, each of which must be there."""
    found = {}
    for name, pattern in STATISTICS.items():
        matches = re.findall(pattern, log)
        if not matches:
            raise StudyError(f"the run printed no {name} (rusage all)")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise StudyError(f"the run printed {name} as {matches[-1]!r}") from None
    return found


def rusage_deck(deck):
    """A deck that prints ngspice's statistics after its analyses."""
    if deck.count(".endc") != 1:
        raise StudyError("the deck holds no single .endc to print the statistics before")
    return deck.replace(".endc", "rusage all\n.endc")


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

def cases(cells):
    """(name, net, cell) of every case: none, each net of each cell, vss of each cell, every resistor."""
    found = [("none", "", None)]
    for cell in FILL_CELLS:
        found += [(f"{net} in {cell.removesuffix('_rc')}", net, cell) for net in resistor_nets(cells, cell)]
    found += [(f"{net} in both", net, None) for net in ("vss",)]
    return found + [("every resistor", None, None)]


def run_case(folder, name, cells, net, cell):
    case = FILL_ROOT / re.sub(r"\W+", "_", name)
    if case.exists():
        shutil.rmtree(case)
    shutil.copytree(folder, case)
    text, count = (cells, 0) if net == "" else short(cells, net, cell)
    (case / "cells.spice").write_text(text)
    (case / "run.sp").write_text(rusage_deck((folder / "run.sp").read_text()))
    start = time.monotonic()
    process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=case, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (case / "rusage.log").write_text(log)
    if process.returncode != 0:
        raise StudyError(f"{name}: ngspice failed (exit {process.returncode})")
    return {"shorted": count, "wall": time.monotonic() - start, **statistics(log)}


def change_percent(value, base):
    if not base > 0 or not math.isfinite(value):
        raise StudyError(f"a fill of {base} cannot scale a percentage")
    return 100 * (value - base) / base


def fill_table(results):
    """The table of every case against the case with nothing shorted."""
    base = results.get("none")
    if not isinstance(base, dict):
        raise StudyError("the case with nothing shorted did not run")
    lines = ["## 2. Fill-in by net", "",
             "Each case shorts the resistors of one net in a copy of the extracted subcircuits and runs the "
             "conversion bench at tt once. Equations and fill-ins are ngspice's own (`rusage all`), and the "
             "transient seconds are its analysis time on one core.", "",
             "| Case | resistors shorted | equations | fill-ins | fill-ins against none | transient (s) |",
             "|---|---|---|---|---|---|"]
    failures = []
    for name, result in results.items():
        if not isinstance(result, dict):
            lines.append(f"| {name} | not run | | | | |")
            failures.append(f"{name}: {result}")
            continue
        change = change_percent(result["fill"], base["fill"])
        lines.append(f"| {name} | {result['shorted']} | {result['equations']:.0f} | {result['fill']:.0f} "
                     f"| {change:+.1f}% | {result['seconds']:.2f} |")
    return lines, failures


def fill_study():
    write_hybrid()
    job = Job("conversion", "tt", HYBRID, tag="fill")
    outcome = run(job)
    if outcome.error:
        raise StudyError(outcome.error)
    folder = run_folders(job)[None]
    cells = (folder / "cells.spice").read_text()
    found = cases(cells)

    def each(case):
        try:
            return case[0], run_case(folder, *case[:1], cells, *case[1:])
        except StudyError as error:
            return case[0], str(error)

    with ThreadPoolExecutor(max_workers=cores_from_make() or CORES) as pool:
        results = dict(pool.map(each, found))
    lines, failures = fill_table(results)
    write_report("substrate_network", "Fill-in of the extracted networks", "python -m pangem.study fill", lines,
                 failures, [HYBRID_NOTE, "",
                            "Magic's netlist is shorted here only to find which nets carry the fill-in. No shorted "
                            "copy is simulated for a figure."], judged({job: outcome}))
    return failures
