# ==================================================================
# leak.py  The drawn mixer's LO leak without mismatch, traced to its nets
# ==================================================================
import math
from pathlib import Path

from .. import design, hybrid, params
from ..params import ParameterError
from .common import Job, StudyError, figures_of, judged, load_text, run_all, write_report
from .fill import net_of, short

EXTRACTED   = Path("build/extracted/mixer.spice")
SCHEMATIC   = Path("build/netlist/mixer.spice")
NETLISTS    = Path("build/netlist")
LO          = ("lo_p", "lo_n")
IF          = ("if_p", "if_n")
SOURCES     = ("x1", "x2")
RAILS       = ("vdd", "vss")
TARGET_DB   = 55.0                # the isolation asked of the unmismatched layout
HAND_RATIO  = 1.5                 # a hand leak within this factor of its simulation
BENCH_LOAD  = 1e-12               # farads on each IF output in the isolation bench


# ------------------------------------------------------------------
# Capacitance between nets
# ------------------------------------------------------------------

def capacitance(text):
    """Farads between each pair of nets of a netlist, the pair in name order; a net to itself is left out."""
    pairs = {}
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise StudyError(f"capacitor line {index + 1} is garbled: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"capacitor line {index + 1} holds {words[3]}, which is no capacitance")
        first, second = sorted((net_of(words[1]), net_of(words[2])))
        if first != second:
            pairs[first, second] = pairs.get((first, second), 0.0) + value
    return pairs


def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def imbalance(pairs):
    """The LO-to-IF capacitance that a differential LO drives into the differential IF:
    C(lo_p, if_p) + C(lo_n, if_n) - C(lo_p, if_n) - C(lo_n, if_p)."""
    return (between(pairs, "lo_p", "if_p") + between(pairs, "lo_n", "if_n")
            - between(pairs, "lo_p", "if_n") - between(pairs, "lo_n", "if_p"))


def hand_leak(delta, amplitude, load, capacitance_out, frequency):
    """Volts of LO across the IF outputs from an imbalance delta, each LO line swinging by amplitude and
    each output loaded by the resistor load in parallel with capacitance_out."""
    if not load > 0 or not capacitance_out >= 0 or not frequency > 0:
        raise StudyError(f"a load of {load} ohm and {capacitance_out} F at {frequency} Hz has no impedance")
    omega = 2 * math.pi * frequency
    impedance = load / math.hypot(1.0, omega * load * capacitance_out)
    return omega * abs(delta) * amplitude * impedance


def without(text, first, second):
    """The netlist without the capacitors between a net of first and a net of second; None is any net
    but the rails."""
    def member(net, group):
        return net not in RAILS if group is None else net in group

    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            a, b = net_of(words[1]), net_of(words[2])
            if a != b and ((member(a, first) and member(b, second)) or (member(b, first) and member(a, second))):
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def no_capacitors(text):
    return "\n".join(line for line in text.splitlines() if not line.split() or line.split()[0][0] not in "Cc") + "\n"


def shorted(text, nets):
    for net in nets:
        text, _ = short(text, net)
    return text


def add(text, lines, cell="mixer"):
    """The netlist with lines added at the end of a subcircuit."""
    body, inside = text.splitlines(), False
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends" and inside:
            return "\n".join(body[:index] + list(lines) + body[index:]) + "\n"
    raise StudyError(f"the netlist has no subcircuit {cell}")


def with_capacitor(text, first, second, farads, cell="mixer"):
    """The netlist with one capacitor added inside a subcircuit, before its .ends."""
    return add(text, [f"Cleak {first} {second} {farads:.6g}"], cell)


# ------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------

# Each variant of the extracted netlist, with what it leaves out
VARIANTS = {
    "extracted":       ("as extracted", lambda text: text),
    "no_lo_if":        ("without the capacitors between the LO and IF nets", lambda text: without(text, LO, IF)),
    "no_lo_x":         ("without those between the LO nets and x1, x2", lambda text: without(text, LO, SOURCES)),
    "no_if_x":         ("without those between the IF nets and x1, x2", lambda text: without(text, IF, SOURCES)),
    "no_lo_lo":        ("without those between lo_p and lo_n", lambda text: without(text, ("lo_p",), ("lo_n",))),
    "no_coupling":     ("without any capacitor between two nets other than the rails",
                        lambda text: without(text, None, None)),
    "lo_r":            ("with the resistors of lo_p and lo_n shorted", lambda text: shorted(text, LO)),
    "no_coupling_lo_r": ("without coupling and with the LO resistors shorted",
                         lambda text: shorted(without(text, None, None), LO)),
    "no_capacitors":   ("without any capacitor", lambda text: no_capacitors(text)),
}


# The schematic with one cell's extraction in place of its devices (pangem/hybrid.py), by variant
CELLS_ALONE = {
    "quad_alone": ("the schematic with the extracted lo_quad alone", "lo_quad"),
    "pair_alone": ("the schematic with the extracted gm_pair alone", "gm_pair"),
}


def netlist_name(variant):
    return f"mixer_leak_{variant}"


def write_variants(extracted, schematic, delta):
    """Every variant's netlist under build/netlist, and the schematic with the imbalance on lo_p to if_p."""
    for name, (_, change) in VARIANTS.items():
        (NETLISTS / f"{netlist_name(name)}.spice").write_text(change(extracted))
    for name, (_, cell) in CELLS_ALONE.items():
        try:
            hybrid.write(output=NETLISTS / f"{netlist_name(name)}.spice", table={cell: hybrid.DEVICES[cell]})
        except (hybrid.HybridError, ParameterError) as error:
            raise StudyError(str(error)) from None
    (NETLISTS / f"{netlist_name('schematic')}.spice").write_text(schematic)
    (NETLISTS / f"{netlist_name('schematic_delta')}.spice").write_text(
        with_capacitor(schematic, "lo_p", "if_p", abs(delta)))


def leak_jobs():
    names = list(VARIANTS) + list(CELLS_ALONE) + ["schematic", "schematic_delta"]
    return {name: Job("isolation", "tt", netlist_name(name), tag="leak", mismatch=False) for name in names}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def read(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: no {what} ({error})") from None
    if ".subckt" not in text.lower():
        raise StudyError(f"{path}: the {what} holds no subcircuit")
    return text


def capacitance_table(cell_pairs, mixer_pairs):
    lines = ["| Nets | quad cell alone (fF) | drawn mixer (fF) | routes of the mixer (fF) |", "|---|---|---|---|"]
    for lo in LO:
        for output in IF:
            alone, whole = between(cell_pairs, lo, output), between(mixer_pairs, lo, output)
            lines.append(f"| {lo}, {output} | {alone * 1e15:.3f} | {whole * 1e15:.3f} | {(whole - alone) * 1e15:.3f} |")
    alone, whole = imbalance(cell_pairs), imbalance(mixer_pairs)
    lines.append(f"| imbalance | {alone * 1e15:.3f} | {whole * 1e15:.3f} | {(whole - alone) * 1e15:.3f} |")
    return lines


def leak_table(outcomes, jobs, delta, values):
    """The variants' isolation and leak, and the hand leak of the imbalance against its simulation."""
    found, failures = figures_of(outcomes, jobs, ("lo_if_db", "leak_mv"))

    lines = ["| Variant of the extracted mixer | isolation (dB) | leak (mV) |", "|---|---|---|"]
    for name, (about, _) in VARIANTS.items():
        shown = found.get(name)
        lines.append(f"| {about} | " + (f"{shown[0]:.2f} | {shown[1]:.4f} |" if shown else "not run | |"))
    lines += ["", "| One cell extracted, the rest schematic | isolation (dB) | leak (mV) |", "|---|---|---|"]
    for name, (about, _) in CELLS_ALONE.items():
        shown = found.get(name)
        lines.append(f"| {about} | " + (f"{shown[0]:.2f} | {shown[1]:.4f} |" if shown else "not run | |"))
    if "extracted" in found and found["extracted"][0] < TARGET_DB:
        failures.append(f"the extracted mixer without mismatch reads {found['extracted'][0]:.2f} dB of isolation, "
                        f"below the {TARGET_DB:g} dB asked")

    amplitude, load = values["vlo"], design.res_high_po(values["load_width"], values["load_length"])
    hand = hand_leak(delta, amplitude, load, BENCH_LOAD, values["flo"])
    lines += ["", f"The imbalance of the routes, {abs(delta) * 1e15:.3f} fF, was added alone from lo_p to if_p in "
              f"the schematic. By hand it drives omega dC vlo |Z| across the outputs, with vlo {amplitude:g} V "
              f"on each LO line and Z the load of {load:.1f} ohm (the kit's model at the drawn size) in parallel "
              f"with the bench's {BENCH_LOAD * 1e12:g} pF, at {values['flo'] / 1e6:g} MHz.", "",
              "| Figure | hand | simulated | ratio |", "|---|---|---|---|"]
    simulated = found.get("schematic_delta")
    if simulated:
        ratio = hand * 1e3 / simulated[1] if simulated[1] > 0 else math.inf
        lines.append(f"| LO leak of the imbalance (mV) | {hand * 1e3:.4f} | {simulated[1]:.4f} | {ratio:.3f} |")
        if not 1 / HAND_RATIO <= ratio <= HAND_RATIO:
            failures.append(f"the hand leak of the imbalance is {ratio:.2f} times its simulation, outside "
                            f"1/{HAND_RATIO:g} to {HAND_RATIO:g}")
    else:
        lines.append("| LO leak of the imbalance (mV) | " + f"{hand * 1e3:.4f} | not run | |")
    if "schematic" in found:
        lines += ["", f"The schematic alone reads {found['schematic'][0]:.1f} dB ({found['schematic'][1]:.3g} mV)."]
    return lines, failures


def gate_paths(text, cell="mixer"):
    """Ohms from each LO pin to the gates of the switches on each source net, each set of gates tied."""
    from .loss import between_terminals, devices, resistors
    found, netlist = devices(text), resistors(text, cell)
    result = {}
    for lo in LO:
        for source in SOURCES:
            gates = [pins[1] for _, model, pins in found if "nfet" in model and net_of(pins[1]) == lo
                     and source in (net_of(pins[0]), net_of(pins[2]))]
            result[lo, source] = between_terminals(netlist, [lo], gates)
    return result


def pair_capacitors(text, first, second):
    """(name, first node, second node, farads) of each capacitor between two nets."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            nets = (net_of(words[1]), net_of(words[2]))
            if set(nets) == {first, second}:
                found.append((words[0], words[1], words[2], float(words[3])))
    return found


def gate_table(paths):
    lines = ["| LO pin | to the gates on x1 (ohm) | to the gates on x2 (ohm) | x2 less x1 (ohm) |", "|---|---|---|---|"]
    for lo in LO:
        first, second = paths[lo, "x1"], paths[lo, "x2"]
        lines.append(f"| {lo} | {first:.3f} | {second:.3f} | {second - first:+.3f} |")
    return lines


def bench_values(path=Path("cells/mixer/params.py")):
    values = params.load(path)
    try:
        sizes = values["sizes"]
        return {"vlo": float(values["lo_amplitude"]), "load_width": float(sizes["load_width"]),
                "load_length": float(sizes["load_length"]), "flo": design.LO}
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: no LO amplitude or load size ({error})") from None


def leak_study(recorded=False, cell=Path("build/extracted/lo_quad.spice")):
    extracted, schematic = read(EXTRACTED, "extracted mixer"), read(SCHEMATIC, "mixer schematic")
    quad = read(cell, "extracted quad")
    cell_pairs, mixer_pairs = capacitance(quad), capacitance(extracted)
    delta = imbalance(mixer_pairs) - imbalance(cell_pairs)
    if not recorded:
        write_variants(extracted, schematic, delta)
    jobs = leak_jobs()
    outcomes = run_all(list(jobs.values()), recorded)
    table, failures = leak_table(outcomes, jobs, delta, bench_values())
    sections = ["## 2. LO-to-IF capacitance", "",
                "Capacitance between the LO and IF nets, summed over each net's pieces, in the quad cell's own "
                f"extraction ({cell}) and in the drawn mixer's ({EXTRACTED}).", "",
                *capacitance_table(cell_pairs, mixer_pairs), "",
                "The gate paths of the switches from each LO pin, by nodal analysis of the extracted resistors "
                "with each set of gates tied, in the drawn mixer:", "", *gate_table(gate_paths(extracted)), "",
                "and in the quad cell alone, from its own pins:", "", *gate_table(gate_paths(quad, "lo_quad")), "",
                "The capacitors that the extraction puts between lo_p and lo_n, with the nodes it puts them on:",
                "", "| Capacitor | node | node | fF |", "|---|---|---|---|",
                *[f"| {name} | {first} | {second} | {farads * 1e15:.4f} |"
                  for name, first, second, farads in pair_capacitors(extracted, "lo_p", "lo_n")], "",
                "## 3. Isolation without mismatch at tt", "",
                "The isolation bench at tt without mismatch (`signoff sim ... --samples 0`), one run a variant, on "
                "copies of the extracted netlist each with one group of parasitics left out. " + load_text(outcomes),
                "", *table]
    write_report("quad_leak", "The drawn mixer's LO leak without mismatch", "python -m pangem.study leak"
                 + (" --recorded" if recorded else ""), sections, failures,
                 ["The extraction of the drawn mixer (`signoff extract signoff/mixer.toml mixer`) runs the isolation "
                  "bench without mismatch, as extracted and with groups of its parasitics left out, to find the "
                  "nets that carry its LO leak."], judged(outcomes))
    return failures
