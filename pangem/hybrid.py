# ==================================================================
# hybrid.py  Mixer netlist with the extracted transconductor and quad
# ==================================================================
import sys
from pathlib import Path

from . import cells
from .params import ParameterError

MIXER     = Path("build/netlist/mixer.spice")
EXTRACTED = Path("build/extracted")
OUTPUT    = Path("build/netlist/mixer_hybrid.spice")
SUFFIX    = "_rc"

# mixer instance (without xschem's X) against the device letter of each laid-out cell
DEVICES = {
    "gm_pair": {"M1": "A", "M2": "B", "MREF": "C"},
    "lo_quad": {"M3": "A", "M4": "B", "M5": "C", "M6": "D"},
}


class HybridError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise HybridError(f"{path}: the {what} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HybridError(f"{path}: unreadable {what}: {error}") from None


def statements(text):
    """Each statement as its physical lines, continuation lines ("+") joined to the line above."""
    found = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return found


def tokens(statement):
    return " ".join(line.lstrip().lstrip("+") for line in statement).split()


def cell_nets(cell):
    """Drain, gate and source of each device letter, and the bulk, from the cell's parameter file."""
    primitive, values = cells.primitive(cell)
    return primitive.devices, values.get("bulk", "vss")


# ------------------------------------------------------------------
# Net map
# ------------------------------------------------------------------

def net_map(cell, instances, found, devices, bulk):
    """Mixer net of every cell net, from the lines of the instances that the cell replaces."""
    nets = {}
    for instance, letter in instances.items():
        if instance not in found:
            raise HybridError(f"the mixer has no instance X{instance} for device {letter} of {cell}")
        if letter not in devices:
            raise HybridError(f"{cell} has no device {letter}, which X{instance} is mapped to")
        words = found[instance]
        if len(words) < 6:
            raise HybridError(f"X{instance} has no drain, gate, source and bulk: {' '.join(words)}")
        pairs = list(zip((*devices[letter], bulk), words[1:5]))
        for own, outer in pairs:
            if nets.setdefault(own, outer) != outer:
                raise HybridError(f"{cell} net {own} would join the mixer nets {nets[own]} and {outer} "
                                  f"(through X{instance})")
    return nets


def header(cell, text, path):
    """Ports of the cell's subcircuit in an extracted netlist."""
    for statement in statements(text):
        words = tokens(statement)
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise HybridError(f"{path}: no subcircuit {cell}")


def body(cell, text, path):
    """The cell's subcircuit, renamed so that it never meets the cell's schematic subcircuit."""
    lines, inside, closed = [], False, False
    for statement in statements(text):
        words = tokens(statement)
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                inside = True
                lines.append(" ".join([words[0], cell + SUFFIX, *words[2:]]))
            continue
        if keyword == ".subckt":
            raise HybridError(f"{path}: a subcircuit opens inside {cell}")
        if keyword == ".ends":
            lines.append(f"{words[0]} {cell}{SUFFIX}")
            closed = True
            break
        lines += statement
    if not closed:
        raise HybridError(f"{path}: subcircuit {cell} has no .ends")
    return lines


# ------------------------------------------------------------------
# Hybrid netlist
# ------------------------------------------------------------------

def build(mixer, extracted, table=DEVICES, nets=cell_nets, source=None):
    """The mixer netlist's text with each cell's instances replaced by its extracted subcircuit.

    mixer is the schematic netlist's text and extracted holds each cell's extracted text.
    """
    groups = statements(mixer)
    owners = {instance: cell for cell, instances in table.items() for instance in instances}
    found, kept, seen = {}, [], set()
    for statement in groups:
        words = tokens(statement)
        name = words[0] if words else ""
        if name[:1].upper() == "X" and name[1:] in owners:
            if name[1:] in found:
                raise HybridError(f"the mixer has two instances {name}")
            found[name[1:]] = words
            continue
        kept.append(statement)
    closing = [index for index, statement in enumerate(kept) if tokens(statement)[:1]
               and tokens(statement)[0].lower() == ".ends"]
    if not closing:
        raise HybridError("the mixer netlist has no .ends")

    # one instance of each extracted cell
    added, appended = [], []
    for cell, instances in table.items():
        devices, bulk = nets(cell)
        mapped = net_map(cell, instances, found, devices, bulk)
        if cell not in extracted:
            raise HybridError(f"no extracted netlist of {cell}")
        path = source[cell] if source else cell
        ports = header(cell, extracted[cell], path)
        uncovered = [port for port in ports if port not in mapped]
        if uncovered:
            raise HybridError(f"{path}: port {', '.join(uncovered)} of {cell} meets no mixer net")
        unplaced = [net for net in mapped if net not in ports]
        if unplaced:
            raise HybridError(f"{path}: {cell} has no port {', '.join(unplaced)}, so the mixer would lose it")
        added.append(" ".join([f"X{cell}", *(mapped[port] for port in ports), cell + SUFFIX]))
        appended += body(cell, extracted[cell], path)

    lines = ["* mixer_hybrid, written by pangem.hybrid from the schematic and the extracted "
             + " and ".join(table)]
    for index, statement in enumerate(kept):
        if index == closing[0]:
            lines += added
        lines += statement
    return "\n".join(lines + appended) + "\n"


def write(mixer=MIXER, folder=EXTRACTED, output=OUTPUT, table=DEVICES, nets=cell_nets):
    source = {cell: Path(folder) / f"{cell}.spice" for cell in table}
    extracted = {cell: read(path, f"extracted netlist of {cell}") for cell, path in source.items()}
    text = build(read(mixer, "mixer netlist"), extracted, table, nets, source)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m pangem.hybrid", file=sys.stderr)
        return 2
    try:
        print(f"wrote {write()}")
    except (HybridError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
