# ==================================================================
# wiring.py  Hand estimate of a net's wiring capacitance
# ==================================================================
"""Area and fringe capacitance of a net's metal to the substrate.

The coefficients are the kit's defaultareacap (aF/um2) and defaultperimeter
(aF/um) to the substrate in its Magic technology file (sky130A.tech). The net is
traced on li1 and the metals, so poly, whose resistor bodies would join nets,
is left out. Coupling to other nets and shielding by lower layers are not
counted, so the estimate is a bound for a route over open substrate.
"""
import sys
from pathlib import Path

import klayout.db as db

from . import tech
from .layout import read_gds

# layer: (area aF/um2, perimeter aF/um) to the substrate
COEFFICIENTS = {
    "li":   (36.99, 40.70),
    "met1": (25.78, 40.57),
    "met2": (17.50, 37.76),
    "met3": (12.37, 40.99),
    "met4": (8.42, 36.68),
}
CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}


class WiringError(Exception):
    pass


def capacitance_ff(shapes):
    """Femtofarads of merged regions by layer name, each region in database units."""
    total = 0.0
    for name, region in shapes.items():
        if name not in COEFFICIENTS:
            raise WiringError(f"no coefficients for layer {name}")
        area, fringe = COEFFICIENTS[name]
        merged = region.merged()
        total += merged.area() * tech.DBU ** 2 * area + merged.perimeter() * tech.DBU * fringe
    return total / 1000


def net_shapes(gds, net):
    """The metal of the net labelled `net` in the top cell of a GDS, merged, by layer name."""
    layout = read_gds(gds, WiringError)
    top = layout.top_cell()
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extraction.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in (*COEFFICIENTS, *CUTS)}
    for cut, (lower, upper) in CUTS.items():
        extraction.connect(layers[lower], layers[cut])
        extraction.connect(layers[cut], layers[upper])
    for name in COEFFICIENTS:
        extraction.connect(layers[name])
        if f"{name}_label" in tech.LAYERS:
            texts = extraction.make_text_layer(layout.layer(*tech.LAYERS[f"{name}_label"]), f"{name}_text")
            extraction.connect(layers[name], texts)
    extraction.extract_netlist()

    circuit = extraction.netlist().circuit_by_name(top.name)
    found = circuit.net_by_name(net) if circuit else None
    if found is None:
        raise WiringError(f"{gds}: no net {net} is labelled in {top.name}")
    return {name: extraction.shapes_of_net(found, layers[name], True) for name in COEFFICIENTS}


def extracted_ff(spice, net):
    """Femtofarads of every capacitor of an extracted netlist with one end on the net and one off it.

    Magic names a net's other pieces NET__piece, and a flattened instance's nets PATH_NET, so only
    the net's own name and its pieces count.
    """
    spice = Path(spice)
    if not spice.is_file():
        raise WiringError(f"{spice}: no extracted netlist")
    total, found = 0.0, False
    for number, line in enumerate(spice.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"{spice}:{number}: garbled capacitor line {line!r}")
        ends = [word.split("__")[0] == net for word in words[1:3]]
        if ends.count(True) != 1:
            continue
        try:
            total += float(words[3])
        except ValueError:
            raise WiringError(f"{spice}:{number}: capacitor value {words[3]!r} is no number") from None
        found = True
    if not found:
        raise WiringError(f"{spice}: no capacitor touches {net}")
    return total * 1e15


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python -m pangem.wiring GDS EXTRACTED NET [NET ...]", file=sys.stderr)
        return 2
    try:
        for net in argv[2:]:
            hand, extracted = capacitance_ff(net_shapes(argv[0], net)), extracted_ff(argv[1], net)
            print(f"{net}: hand {hand:.2f} fF, extracted {extracted:.2f} fF, ratio {extracted / hand:.2f}")
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
