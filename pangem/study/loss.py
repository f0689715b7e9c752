# ==================================================================
# loss.py  The extracted mixer's gain loss, each parasitic added alone to the schematic
# ==================================================================
import math
from pathlib import Path

from .. import analysis, design, network, params, tech, wiring
from .common import (CONFIG, Job, StudyError, corner_table, figures_of, judged, load_text, run_all, run_folders,
                     write_report)
from .fill import net_of
from .leak import EXTRACTED, NETLISTS, SCHEMATIC, add, read

MIXER_GDS  = "build/gds/mixer.gds"
GAIN_DB    = 0.3                  # the listed parasitics must account for the loss within this
RETURN_TIE = "vss"                # the block's ground pin, where the degeneration's return ends
HAND_RATIO = 1.5                  # a return path by hand within this factor of the extraction's
SIDE_PCT   = 2.0                  # each side's bias current on the extraction against the schematic's


# ------------------------------------------------------------------
# Devices and paths of the extracted mixer
# ------------------------------------------------------------------

def devices(text):
    """(name, model, nodes) of each X line of the first subcircuit."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        end = next((number for number, word in enumerate(words) if "=" in word), len(words))
        if end < 3:
            raise StudyError(f"device line {index + 1} is garbled: {line!r}")
        found.append((words[0], words[end - 1], words[1:end - 1]))
    return found


def resistors(text, cell="mixer"):
    """The resistor network of a subcircuit, as network.Netlist with no transistors."""
    pins, netlist = None, None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            pins = tuple(words[2:])
            netlist = network.Netlist(Path("extracted"), cell, pins)
        elif netlist is not None and words[0][0] in "Rr":
            try:
                network._element(netlist, Path("extracted"), index, line)
            except network.NetworkError as error:
                raise StudyError(str(error)) from None
    if netlist is None:
        raise StudyError(f"the netlist has no subcircuit {cell}")
    return netlist


def between_terminals(netlist, starts, ends):
    """Ohms between two sets of nodes of one net, each set tied together."""
    starts, ends = sorted(set(starts)), sorted(set(ends))
    if not starts or not ends:
        raise StudyError(f"a path needs terminals at both ends, not {len(starts)} and {len(ends)}")
    nets = {netlist.net(node) for node in starts + ends}
    if len(nets) != 1:
        raise StudyError(f"the terminals lie on {', '.join(sorted(nets))}, where one net is expected")
    net = nets.pop()
    tie = f"{net}__study_tie"
    tied = network.Netlist(netlist.path, netlist.cell, netlist.pins, [], list(netlist.resistors) +
                           [network.Resistor(f"Rtie{number}", tie, node, 0.0) for number, node in enumerate(starts)])
    try:
        return network.resistance(tied, tie, ends)
    except network.NetworkError as error:
        raise StudyError(str(error)) from None


def terminals(found, net, kind, role=None, gate=None):
    """Nodes on a net of devices of one kind: nfet (a role of drain or source, by the gate's net, or the
    gate), resistor or capacitor."""
    nodes = []
    for _, model, pins in found:
        if kind == "nfet" and "nfet" in model:
            drain, gate_node, source, _ = pins
            if role == "gate":
                nodes += [gate_node] if net_of(gate_node) == net else []
            elif gate is None or net_of(gate_node) == gate:
                nodes += [node for node in (drain, source) if net_of(node) == net]
        elif kind == "resistor" and "res_" in model:
            nodes += [node for node in pins[:2] if net_of(node) == net]
        elif kind == "capacitor" and "cap_" in model:
            nodes += [node for node in pins[:2] if net_of(node) == net]
    return nodes


def degeneration_returns(found):
    """The vss ends of the degeneration units, whose other end lies on s1, s2 or the reference chain."""
    nodes = []
    for _, model, pins in found:
        if "res_high_po_5p73" in model:
            first, second = pins[:2]
            if net_of(first) == "vss" and net_of(second) != "vss":
                nodes.append(first)
            elif net_of(second) == "vss" and net_of(first) != "vss":
                nodes.append(second)
    return nodes


def paths(text):
    """Ohms of each wiring path that the study adds to the schematic, by name."""
    found, netlist = devices(text), resistors(text)
    result = {}
    for side, gate, source, drain, output in ((1, "g1", "s1", "x1", "if_p"), (2, "g2", "s2", "x2", "if_n")):
        result[f"gate{side}"] = between_terminals(netlist, terminals(found, gate, "capacitor"),
                                                  terminals(found, gate, "nfet", "gate"))
        result[f"source{side}"] = between_terminals(netlist, terminals(found, source, "nfet", gate=gate),
                                                    terminals(found, source, "resistor"))
        result[f"drain{side}"] = between_terminals(netlist, terminals(found, drain, "nfet", gate=gate),
                                                   [node for node in terminals(found, drain, "nfet")
                                                    if node not in terminals(found, drain, "nfet", gate=gate)])
        result[f"load{side}"] = between_terminals(netlist, terminals(found, output, "resistor"),
                                                  terminals(found, output, "nfet"))
    result["return"] = between_terminals(netlist, degeneration_returns(found), [RETURN_TIE])
    return result


def return_by_hand(spine_length, spine_width, strap_length, strap_width, sheet=tech.THICK_METAL_SHEET):
    """Ohms of the degeneration's return: its vss spine, fed evenly along its length and tapped at its
    middle (each half R/3, the two in parallel), then the strap from the middle to one edge."""
    for value, what in ((spine_length, "spine length"), (spine_width, "spine width"),
                        (strap_length, "strap length"), (strap_width, "strap width")):
        if not value > 0:
            raise StudyError(f"a {what} of {value} um has no resistance")
    return sheet * spine_length / (12 * spine_width) + sheet * strap_length / strap_width


def drawn_return():
    """The spine and the strap of the degeneration's return, as drawn: (spine length, spine width,
    strap length to each edge as the mean, strap width)."""
    from .. import cells, mixer_layout
    _, top, parts = mixer_layout.draw("mixer", cells.primitive("mixer")[0])
    spine, edge = parts["degeneration"].spine("vss"), top.dbbox()
    strap = ((spine.left - edge.left) + (edge.right - spine.right)) / 2
    return spine.height(), spine.width(), strap, mixer_layout.SUPPLY_WIDTH


def return_check(hand, extracted, ratio=HAND_RATIO):
    """The line of the report and any failure for the return path by hand against the extraction."""
    found = extracted / hand
    line = f"| return path of the degeneration (ohm) | {hand:.3f} | {extracted:.3f} | {found:.2f} |"
    if not 1 / ratio <= found <= ratio:
        return line, f"the extracted return path is {found:.2f} times the hand figure, outside 1/{ratio:g} to {ratio:g}"
    return line, None


# ------------------------------------------------------------------
# Schematic with one parasitic added
# ------------------------------------------------------------------

def rewire(text, instance, position, node):
    """The netlist with one node of an instance, counted from 0, renamed."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == instance:
            if position + 1 >= len(words) or "=" in words[position + 1]:
                raise StudyError(f"instance {instance} has no node {position}")
            words[position + 1] = node
            lines[index] = " ".join(words)
            return "\n".join(lines) + "\n"
    raise StudyError(f"the schematic has no instance {instance}")


def in_series(text, instance, position, net, ohm, name):
    """A resistor of ohm between an instance's node and the net it was on."""
    inner = f"{net}_{name}"
    return add(rewire(text, instance, position, inner), [f"R{name} {inner} {net} {ohm:.6g}"])


# Each parasitic: what it is, and how it goes into the schematic from the paths and capacitances
def _if_capacitance(text, values):
    return add(text, [f"Cwif_p if_p vss {values['if_p']:.6g}", f"Cwif_n if_n vss {values['if_n']:.6g}"])


# Resistors put in series with an instance's node: (instance, node, net, value) for each side
SERIES = {
    "gate":   (("XM1", 1, "g1", "gate1"), ("XM2", 1, "g2", "gate2")),
    "source": (("XM1", 2, "s1", "source1"), ("XM2", 2, "s2", "source2")),
    "drain":  (("XM1", 0, "x1", "drain1"), ("XM2", 0, "x2", "drain2")),
    "load":   (("XRL1", 0, "if_p", "load1"), ("XRL2", 0, "if_n", "load2")),
}


def _series(name):
    def change(text, values):
        for instance, position, net, key in SERIES[name]:
            text = in_series(text, instance, position, net, values[key], key)
        return text
    return change


def _return(text, values):
    for instance in ("XRS1", "XRS2", "XRSR3"):
        text = rewire(text, instance, 0, "vss_return")
    return add(text, [f"Rreturn vss_return vss {values['return']:.6g}"])


PARASITICS = {
    "if_capacitance": ("wiring capacitance of if_p and if_n, to vss", _if_capacitance),
    "gate":           ("gate resistance of M1 and M2, from the coupling capacitor", _series("gate")),
    "source":         ("source path of M1 and M2 to the degeneration", _series("source")),
    "return":         ("return path of the degeneration to the vss pin", _return),
    "drain":          ("drain route of M1 and M2 to the quad", _series("drain")),
    "load":           ("load route from the quad to RL1 and RL2", _series("load")),
}


def variant(text, names, values):
    for name in names:
        text = PARASITICS[name][1](text, values)
    return text


def loss_jobs():
    jobs = {name: Job("conversion", "tt", f"mixer_loss_{name}", tag="loss") for name in list(PARASITICS) + ["all"]}
    jobs["schematic"] = Job("conversion", "tt", "mixer", tag="loss")
    jobs["extracted"] = Job("conversion", "tt", "mixer", tag="loss.drawn", layout=MIXER_GDS)
    return jobs


def static_jobs():
    """The static bench on the same variants, for the noise and the bandwidth."""
    jobs = {name: Job("static", "tt", f"mixer_loss_{name}", tag="loss") for name in list(PARASITICS) + ["all"]}
    jobs["schematic"] = Job("static", "tt", "mixer", tag="loss")
    jobs["extracted"] = Job("static", "tt", "mixer", tag="loss.drawn", layout=MIXER_GDS)
    return jobs


def static_table(outcomes, jobs):
    """Noise and bandwidth of each variant against the schematic, and the parts' sum against the whole."""
    found, failures = figures_of(outcomes, jobs, ("noise_nv", "bw_mhz"))
    base = found.get("schematic")
    lines = ["| Added to the schematic | noise (nV/rtHz) | against the schematic | bandwidth (MHz) | "
             "against the schematic |", "|---|---|---|---|---|"]
    rows = [(name, about) for name, (about, _) in PARASITICS.items()] + \
        [("all", "every one of them together"), ("schematic", "nothing (the schematic)"),
         ("extracted", "the drawn mixer's extraction")]
    sums = [0.0, 0.0]
    for name, about in rows:
        shown = found.get(name)
        if shown is None or base is None:
            lines.append(f"| {about} | not run | | | |")
            continue
        gaps = [shown[index] - base[index] for index in range(2)]
        if name in PARASITICS:
            sums = [total + gap for total, gap in zip(sums, gaps)]
        lines.append(f"| {about} | {shown[0]:.4f} | {gaps[0]:+.4f} | {shown[1]:.2f} | {gaps[1]:+.2f} |")
    if base is not None and "extracted" in found and all(name in found for name in PARASITICS):
        whole = [found["extracted"][index] - base[index] for index in range(2)]
        lines += ["", f"The parasitics one at a time sum to {sums[0]:+.4f} nV/rtHz and {sums[1]:+.2f} MHz against "
                  f"the extraction's {whole[0]:+.4f} nV/rtHz and {whole[1]:+.2f} MHz; no bound is set on these."]
    return lines, failures


def write_variants(schematic, values):
    for name in PARASITICS:
        (NETLISTS / f"mixer_loss_{name}.spice").write_text(variant(schematic, [name], values))
    (NETLISTS / "mixer_loss_all.spice").write_text(variant(schematic, list(PARASITICS), values))


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def loss_table(outcomes, jobs, values):
    found, failures = figures_of(outcomes, jobs, ("gain_db",))
    gains = {name: figures[0] for name, figures in found.items()}
    lines = ["| Added to the schematic | value | gain (dB) | against the schematic (dB) |", "|---|---|---|---|"]
    base = gains.get("schematic")
    shown = {"if_capacitance": f"{values['if_p'] * 1e15:.2f} and {values['if_n'] * 1e15:.2f} fF",
             "gate": f"{values['gate1']:.3f} and {values['gate2']:.3f} ohm",
             "source": f"{values['source1']:.3f} and {values['source2']:.3f} ohm",
             "return": f"{values['return']:.3f} ohm",
             "drain": f"{values['drain1']:.3f} and {values['drain2']:.3f} ohm",
             "load": f"{values['load1']:.3f} and {values['load2']:.3f} ohm"}
    total = 0.0
    for name, (about, _) in PARASITICS.items():
        gain = gains.get(name)
        delta = gain - base if gain is not None and base is not None else None
        total += delta or 0.0
        lines.append(f"| {about} | {shown[name]} | " + (f"{gain:.3f} | {delta:+.3f} |" if delta is not None
                                                       else "not run | |"))
    for name, about in (("all", "every one of them together"), ("schematic", "nothing (the schematic)"),
                        ("extracted", "the drawn mixer's extraction")):
        gain = gains.get(name)
        delta = f"{gain - base:+.3f}" if gain is not None and base is not None else ""
        lines.append(f"| {about} | | " + (f"{gain:.3f} | {delta} |" if gain is not None else "not run | |"))
    if base is not None and "extracted" in gains and all(name in gains for name in PARASITICS):
        loss = gains["extracted"] - base
        lines += ["", f"The parasitics added one at a time sum to {total:+.3f} dB against the extraction's "
                  f"{loss:+.3f} dB, a gap of {loss - total:+.3f} dB."]
        if abs(loss - total) > GAIN_DB:
            failures.append(f"the listed parasitics account for {total:+.3f} of the extraction's {loss:+.3f} dB, "
                            f"{abs(loss - total):.3f} dB apart, beyond {GAIN_DB:g} dB")
    return lines, failures


def side_currents(folder, vdd, loads):
    """Amperes through each load, from the mean of if_p and if_n over the record's last IF period."""
    try:
        time, (if_p, if_n, _, _) = analysis.read_transient(folder, "conversion.txt", 4)
    except analysis.AnalysisError as error:
        raise StudyError(str(error)) from None
    window = time >= time[-1] - design.IF_PERIOD
    return tuple((vdd - float(voltage[window].mean())) / ohm for voltage, ohm in zip((if_p, if_n), loads))


def side_table(schematic, extracted, limit=SIDE_PCT):
    """Lines comparing each side's current, and a failure for each beyond the limit."""
    lines = ["| Side | schematic (mA) | extracted (mA) | difference (%) |", "|---|---|---|---|"]
    failures = []
    for side, first, second in zip(("if_p, M1", "if_n, M2"), schematic, extracted):
        if not first > 0:
            raise StudyError(f"a schematic side current of {first} A cannot scale a percentage")
        gap = 100 * (second - first) / first
        lines.append(f"| {side} | {first * 1e3:.4f} | {second * 1e3:.4f} | {gap:+.2f} |")
        if abs(gap) > limit:
            failures.append(f"the extracted current of side {side} lies {gap:+.2f}% from the schematic's, "
                            f"beyond {limit:g}%")
    return lines, failures


SUPPLY_PCT = 1.0                  # the sides and the bias source against the bench's supply current


def supply_check(name, sides, figures, path=Path("cells/mixer/params.py")):
    """The two sides with the bias source, against the supply current that the bench prints."""
    try:
        bias = float(params.load(path)["ibias_ua"]) * 1e-6
        supply = float((figures or {})["supply_ma"]) * 1e-3
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"no bias current or supply current for the {name} ({error})") from None
    total = sum(sides) + bias
    gap = 100 * (total - supply) / supply
    line = (f"| the {name}'s sides and the {bias * 1e6:g} uA bias against its supply current | "
            f"{total * 1e3:.4f} | {supply * 1e3:.4f} | {gap:+.2f} |")
    if abs(gap) > SUPPLY_PCT:
        return line, f"the {name}'s sides and bias sum {gap:+.2f}% from its supply current, beyond {SUPPLY_PCT:g}%"
    return line, None


def load_ohms(path=Path("cells/mixer/params.py")):
    sizes = params.load(path).get("sizes", {})
    try:
        return design.res_high_po(float(sizes["load_width"]), float(sizes["load_length"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: no load size ({error})") from None


def loss_study(recorded=False):
    extracted, schematic = read(EXTRACTED, "extracted mixer"), read(SCHEMATIC, "mixer schematic")
    try:
        values = paths(extracted) | {net: wiring.extracted_ff(EXTRACTED, net) * 1e-15 for net in ("if_p", "if_n")}
    except wiring.WiringError as error:
        raise StudyError(str(error)) from None
    if not recorded:
        write_variants(schematic, values)
    jobs, statics = loss_jobs(), static_jobs()
    outcomes = run_all(list(jobs.values()) + list(statics.values()), recorded)
    table, failures = loss_table(outcomes, jobs, values)
    lines, missed = static_table(outcomes, statics)
    table += ["", "The static bench on the same variants gives the noise at 45 MHz and the IF bandwidth:", "", *lines]
    failures += missed
    load, vdd = load_ohms(), corner_table(CONFIG)["tt"]["vdd"]
    try:
        schematic_sides = side_currents(run_folders(jobs["schematic"])[None], vdd, (load, load))
        drawn_sides = side_currents(run_folders(jobs["extracted"])[None], vdd,
                                    (load + values["load1"], load + values["load2"]))
        lines, missed = side_table(schematic_sides, drawn_sides)
        table += ["", "Each side's bias current is the supply less the mean of its IF output over the last IF period, "
                  f"over its load: {load:.1f} ohm from the kit's model at the drawn size, with the load route "
                  "added on the extraction. The last two lines check the sides, with the bias source, against the "
                  "supply current that the bench measures (sum, supply and difference in the three columns).", "",
                  *lines]
        failures += missed
        for name, label, sides in (("schematic", "schematic", schematic_sides),
                                   ("extracted", "extraction", drawn_sides)):
            line, failure = supply_check(label, sides, outcomes[jobs[name]].figures)
            table.append(line)
            failures += [failure] if failure else []
    except StudyError as error:
        failures.append(f"side currents: {error}")
    drawn = drawn_return()
    hand = return_by_hand(*drawn)
    line, failure = return_check(hand, values["return"])
    failures += [failure] if failure else []
    table += ["", f"By hand, the return runs along the vss spine on met3 ({drawn[0]:.2f} by {drawn[1]:.2f} um, fed "
              "evenly by the units and tapped at its middle) and then on the met4 strap "
              f"({drawn[3]:g} um wide, {drawn[2]:.2f} um to the edge on the mean of the two sides), at "
              f"{tech.THICK_METAL_SHEET * 1000:g} mohm/sq, the resistor rows' own tracks left out.", "",
              "| Figure | hand | extracted | ratio |", "|---|---|---|---|", line]
    sections = ["## 2. Gain at tt", "",
                "The conversion bench at tt, one run a variant: the schematic, the schematic with each parasitic "
                "of the extraction added alone and all together, and the extraction itself. The path resistances "
                "come from nodal analysis of the extraction's resistors between the device terminals at the two "
                "ends, each end tied (pangem/network.py), and the capacitances sum every capacitor on a net's "
                "pieces. " + load_text(outcomes), "", *table]
    write_report("gain_loss", "The extracted mixer's gain loss by cause", "python -m pangem.study loss"
                 + (" --recorded" if recorded else ""), sections, failures,
                 ["Each parasitic that the extraction of the drawn mixer adds is put alone into the schematic, "
                  "to find what the extraction costs the conversion gain."], judged(outcomes))
    return failures
