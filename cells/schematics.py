# ==================================================================
# schematics.py  Writes the xschem schematic of every cell
# ==================================================================
"""Types out cells/CELL/CELL.sch for every cell of the library and the mixer, from the project's root.

Each schematic holds the kit's symbols, wired by labels, with every size
given by a name that the build resolves from the cell's parameter file. An
nfet unit needs no plan of its own; every other cell takes its devices and
ports from the plans below, written apart from its parameter file so that
LVS compares two views.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pangem import cells  # noqa: E402

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematics.py} -400 -800 0 0 0.3 0.3 {}"""


class Sheet:
    def __init__(self):
        self.lines = [HEADER]
        self.labels = 0

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def wire(self, x1, y1, x2, y2, net, flip=0):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        self.label(x2, y2, net, flip)

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def nfet(self, name, x, y, drain, gate, source, bulk, sizes):
        self.wire(x + 20, y - 30, x + 20, y - 60, drain)
        self.wire(x - 20, y, x - 60, y, gate)
        self.wire(x + 20, y + 30, x + 20, y + 60, source)
        self.wire(x + 20, y, x + 60, y, bulk, flip=1)
        attributes = "\n".join(f"{key}={value}" for key, value in sizes.items())
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name}\n{attributes}\n"
                          f"sa=0 sb=0 sd=0\nmodel=nfet_01v8\nspiceprefix=X\n}}")

    def resistor(self, name, x, y, plus, minus, bulk, prefix, units="1", width=None, length=None):
        self.wire(x, y - 30, x, y - 60, plus)
        self.wire(x, y + 30, x, y + 60, minus)
        self.wire(x - 20, y, x - 60, y, bulk)
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={width or prefix + '_width'}\nL={length or prefix + '_length'}\n"
                          f"model=res_high_po\nspiceprefix=X\nmult={units}}}")

    def capacitor(self, name, x, y, top, bottom, prefix, units="1", width=None, length=None):
        self.wire(x, y - 30, x, y - 60, top)
        self.wire(x, y + 30, x, y + 60, bottom)
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={width or prefix + '_side'}\nL={length or prefix + '_side'}\nMF={units}\n"
                          f"model=cap_mim_m3_1\nspiceprefix=X}}")

    def pnp(self, name, x, y, collector, base, emitter, model, units):
        self.wire(x + 20, y + 30, x + 20, y + 60, collector)
        self.wire(x - 20, y, x - 60, y, base)
        self.wire(x + 20, y - 30, x + 20, y - 60, emitter)
        self.lines.append(f"C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 {{name={name}\nmodel={model}\n"
                          f"m={units}\nspiceprefix=X}}")

    def ports(self, *names):
        for index, name in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} -900 {-600 + 40 * index} 0 0 {{name=p{index} lab={name}}}")

    def source(self):
        return "\n".join(self.lines) + "\n"


def device(prefix, length="length", rows="1"):
    """Size names of one nfet, which the build resolves from the cell's parameter file."""
    names = {"L": length, "W": f"{prefix}_width", "nf": f"{prefix}_fingers", "mult": rows}
    return names | {"ad": f"{prefix}_drain_area", "as": f"{prefix}_source_area",
                    "pd": f"{prefix}_drain_perimeter", "ps": f"{prefix}_source_perimeter",
                    "nrd": f"{prefix}_drain_squares", "nrs": f"{prefix}_source_squares"}


# ------------------------------------------------------------------
# nfet_01v8 unit cells
# ------------------------------------------------------------------

def unit_sheet():
    sheet = Sheet()
    sheet.nfet("M1", 0, 0, "d", "g", "s", "b", device("unit", rows="multiplier"))
    sheet.ports("d", "g", "s", "b")
    return sheet


# ------------------------------------------------------------------
# Matched arrays
# ------------------------------------------------------------------

ARRAYS = {
    "small_pair": ([("MA", "A", "da", "ga", "s"), ("MB", "B", "db", "gb", "s")],
                   ("da", "db", "ga", "gb", "s", "vss")),
    "gm_pair": ([("M1", "A", "da", "ga", "sa"), ("M2", "B", "db", "gb", "sb"), ("MREF", "C", "dr", "gr", "sr")],
                ("da", "db", "dr", "ga", "gb", "gr", "sa", "sb", "sr", "vss")),
    "lo_quad": ([("M3", "A", "if_p", "lo_p", "x1"), ("M4", "B", "if_n", "lo_n", "x1"),
                 ("M5", "C", "if_n", "lo_p", "x2"), ("M6", "D", "if_p", "lo_n", "x2")],
                ("if_p", "if_n", "lo_p", "lo_n", "x1", "x2", "vss")),
    "bias_mirror": ([("MREF", "A", "dref", "g", "s"), ("MOUT", "B", "dout", "g", "s")],
                    ("dref", "dout", "g", "s", "vss")),
}


def array_sheet(devices, ports):
    sheet = Sheet()
    for index, (name, letter, drain, gate, source) in enumerate(devices):
        sheet.nfet(name, 300 * index, -30, drain, gate, source, "vss", device(letter))
    sheet.ports(*ports)
    return sheet


# ------------------------------------------------------------------
# Resistor and capacitor arrays
# ------------------------------------------------------------------

# Each resistor is (name, plus, minus, units), a chain written unit by unit; each capacitor is
# (name, top plate, bottom plate, units). Sizes are the cell's width and length.
RESISTORS = {
    "load_pair":   ([("RL1", "vdd", "if_p", "A_units"), ("RL2", "vdd", "if_n", "B_units")],
                    ("vdd", "if_p", "if_n", "vss")),
    "degen_array": ([("RS1", "s1", "vss", "A_units"), ("RS2", "s2", "vss", "B_units"),
                     ("RSR1", "sr", "sra", "1"), ("RSR2", "sra", "srb", "1"), ("RSR3", "srb", "vss", "1")],
                    ("s1", "s2", "sr", "sra", "srb", "vss")),
    "bias_pair":   ([("RB1", "ibias", "g1", "A_units"), ("RB2", "ibias", "g2", "B_units")],
                    ("ibias", "g1", "g2", "vss")),
    "sense_pair":  ([("RC1", "lo_p", "locm", "A_units"), ("RC2", "lo_n", "locm", "B_units")],
                    ("lo_p", "lo_n", "locm", "vss")),
    "res_small":   ([("RA", "pa", "m", "A_units"), ("RB", "pb", "m", "B_units")],
                    ("pa", "pb", "m", "vss")),
    "res_large":   ([("RA1", "pa", "a1", "1"), ("RA2", "a1", "a2", "1"), ("RA3", "a2", "a3", "1"),
                     ("RA4", "a3", "m", "1"), ("RB", "pb", "m", "B_units")],
                    ("pa", "pb", "m", "a1", "a2", "a3", "vss")),
}
CAPACITORS = {
    "couple_pair":  ([("CC1", "g1", "rf_p", "A_units"), ("CC2", "g2", "rf_n", "B_units")],
                     ("g1", "g2", "rf_p", "rf_n", "vss")),
    "decouple_cap": ([("CB", "ibias", "vss", "A_units")], ("ibias", "vss")),
    "cap_small":    ([("CA", "ta", "ba", "A_units"), ("CB", "tb", "bb", "B_units")],
                     ("ta", "tb", "ba", "bb", "vss")),
    "cap_large":    ([("CA", "ta", "ba", "A_units"), ("CB", "tb", "bb", "B_units")],
                     ("ta", "tb", "ba", "bb", "vss")),
}


# Each pnp is (name, collector, base, emitter, units), all of the cell's one model. The dummies' emitters
# sit on the base.
PNPS = {
    "pnp_unit":        ("pnp_05v5_W0p68L0p68", [("Q1", "vss", "b", "e", "A_units")], ("e", "b", "vss")),
    "pnp_octet":       ("pnp_05v5_W0p68L0p68",
                        [("QA", "vss", "b", "ea", "A_units"), ("QB", "vss", "b", "eb", "B_units"),
                         ("QD", "vss", "b", "b", "dummy_units")], ("ea", "eb", "b", "vss")),
    "pnp_octet_large": ("pnp_05v5_W3p40L3p40",
                        [("QA", "vss", "b", "ea", "A_units"), ("QB", "vss", "b", "eb", "B_units"),
                         ("QD", "vss", "b", "b", "dummy_units")], ("ea", "eb", "b", "vss")),
}


def pnp_sheet(model, devices, ports):
    sheet = Sheet()
    for index, (name, collector, base, emitter, units) in enumerate(devices):
        sheet.pnp(name, 200 * index, 0, collector, base, emitter, model, units)
    sheet.ports(*ports)
    return sheet


def resistor_sheet(devices, ports):
    sheet = Sheet()
    for index, (name, plus, minus, units) in enumerate(devices):
        sheet.resistor(name, 200 * index, 0, plus, minus, "vss", "", units, "width", "length")
    sheet.ports(*ports)
    return sheet


def capacitor_sheet(devices, ports):
    sheet = Sheet()
    for index, (name, top, bottom, units) in enumerate(devices):
        sheet.capacitor(name, 200 * index, 0, top, bottom, "", units, "width", "length")
    sheet.ports(*ports)
    return sheet


# ------------------------------------------------------------------
# Gilbert mixer
# ------------------------------------------------------------------

def mixer_sheet():
    sheet = Sheet()
    sheet.text("Gilbert down-conversion mixer", -400, -700, 0.6)
    sheet.text("loads", -400, -560)
    sheet.resistor("RL1", -200, -500, "vdd", "if_p", "vss", "load")
    sheet.resistor("RL2", 200, -500, "vdd", "if_n", "vss", "load")

    sheet.text("switching quad", -400, -380)
    for name, x, drain, gate, source in (("M3", -400, "if_p", "lo_p", "x1"), ("M4", -150, "if_n", "lo_n", "x1"),
                                         ("M5", 150, "if_n", "lo_p", "x2"), ("M6", 400, "if_p", "lo_n", "x2")):
        sheet.nfet(name, x, -300, drain, gate, source, "vss", device("switch", "switch_length"))

    sheet.text("transconductor", -400, -160)
    sheet.nfet("M1", -200, -80, "x1", "g1", "s1", "vss", device("gm", "gm_length"))
    sheet.nfet("M2", 200, -80, "x2", "g2", "s2", "vss", device("gm", "gm_length"))
    sheet.resistor("RS1", -180, 100, "s1", "vss", "vss", "degen", "degen_units")
    sheet.resistor("RS2", 220, 100, "s2", "vss", "vss", "degen", "degen_units")
    sheet.capacitor("CC1", -500, -80, "g1", "rf_p", "couple")
    sheet.capacitor("CC2", 500, -80, "g2", "rf_n", "couple")
    sheet.resistor("RB1", -700, 100, "ibias", "g1", "vss", "bias")
    sheet.resistor("RB2", 700, 100, "ibias", "g2", "vss", "bias")

    sheet.text("bias reference", 800, -380)
    sheet.nfet("MREP", 900, -300, "ibias", "locm", "xr", "vss", device("replica", "replica_length"))
    sheet.nfet("MREF", 900, -80, "xr", "ibias", "sr", "vss", device("ref", "ref_length"))
    sheet.resistor("RSR1", 920, 100, "sr", "sra", "vss", "degen")
    sheet.resistor("RSR2", 920, 250, "sra", "srb", "vss", "degen")
    sheet.resistor("RSR3", 920, 400, "srb", "vss", "vss", "degen")
    sheet.capacitor("CB", 1100, -80, "ibias", "vss", "decouple")
    sheet.resistor("RC1", 1200, -300, "lo_p", "locm", "vss", "sense")
    sheet.resistor("RC2", 1350, -300, "lo_n", "locm", "vss", "sense")

    sheet.ports("rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "ibias", "vdd", "vss")
    return sheet


PLANS = {"array": (ARRAYS, array_sheet), "resistor": (RESISTORS, resistor_sheet),
         "capacitor": (CAPACITORS, capacitor_sheet), "pnp": (PNPS, pnp_sheet)}


def sheets(library=None, root=cells.CELLS):
    """Every schematic by cell name, for the cells of the library and the mixer."""
    library = cells.library() if library is None else library
    found = {}
    for cell in library:
        kind = cells.params.load(cells.parameter_file(cell, root)).get("primitive")
        if kind == "nfet":
            found[cell] = unit_sheet()
            continue
        if kind not in PLANS:
            raise ValueError(f"{cell}: no schematic is written for primitive {kind!r}")
        plans, sheet = PLANS[kind]
        if cell not in plans:
            raise ValueError(f"{cell}: the library lists it, but cells/schematics.py has no plan of it "
                             f"in its {kind} table")
        found[cell] = sheet(*plans[cell])
    stale = sorted(set().union(*(plans for plans, _ in PLANS.values())) - set(library))
    if stale:
        raise ValueError(f"cells/schematics.py plans {', '.join(stale)}, which the library does not list")
    found["mixer"] = mixer_sheet()
    return found


if __name__ == "__main__":
    for cell, sheet in sheets().items():
        Path("cells", cell, f"{cell}.sch").write_text(sheet.source())
