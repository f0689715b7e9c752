# ==================================================================
# cells.py  Building a cell's layout and netlist
# ==================================================================
import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import design, layout, params
from .params import ParameterError
from .primitives import array, capacitor, guard_ring, nfet, pnp, resistor

CELLS = Path("cells")
IMPLEMENTATION = Path("signoff/implementation.toml")
NFET_PARAMETERS = ("width", "length", "fingers")
NFET_OPTIONAL = ("multiplier", "dummies", "gate_contacts", "bus_width")
ARRAY_PARAMETERS = ("width", "length", "unit_fingers", "rows", "devices", "matched", "rf")
ARRAY_OPTIONAL = ("dummies", "bulk", "track_width", "gate_contacts", "gate_resistance", "ballast", "routing",
                  "spine_width", "right_spines")
RESISTOR_PARAMETERS = ("width", "length", "rows", "devices")
RESISTOR_OPTIONAL = ("matched", "dummies", "bulk", "space", "track_width", "ballast", "spines")
CAPACITOR_PARAMETERS = ("width", "length", "rows", "devices")
CAPACITOR_OPTIONAL = ("matched", "bulk", "space", "track_width")
PNP_PARAMETERS = ("emitter", "rows", "devices")
PNP_OPTIONAL = ("matched", "dummies", "base", "bulk", "space", "track_width")
BLOCK_PARAMETERS = ("sizes", "ibias_ua", "lo_common_mode", "lo_amplitude")

# Bounds of a block's values. Sizes are in um, or a count for names that end in _fingers or _units.
MAX_SIZE = 10000.0
MAX_COUNT = 1000
BIAS_RANGES = {"ibias_ua": (0.0, 1000.0), "lo_common_mode": (0.0, 1.98), "lo_amplitude": (0.0, 1.0)}


class Block(dict):
    """A block drawn from its schematic, with sizes and bias from its parameter file."""


def library(path=IMPLEMENTATION):
    """The cells that signoff judges, as listed once in the implementation file."""
    path = Path(path)
    try:
        names = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ParameterError(f"{path}: no cell list under [library] ({error})") from None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise ParameterError(f"{path}: the [library] cells must be a list of names")
    return names


def parameter_file(cell, root=CELLS):
    return Path(root) / cell / "params.py"


def primitive(cell, root=CELLS):
    """The cell's primitive built from its parameter file, and the file's values."""
    path = parameter_file(cell, root)
    values = params.load(path)
    kind = values.get("primitive")
    try:
        if kind == "nfet":
            return nfet.NfetUnit(**params.take(values, path, NFET_PARAMETERS, NFET_OPTIONAL)), values
        if kind == "array":
            return array.MatchedArray(**params.take(values, path, ARRAY_PARAMETERS, ARRAY_OPTIONAL)), values
        if kind == "resistor":
            return resistor.ResistorArray(**params.take(values, path, RESISTOR_PARAMETERS, RESISTOR_OPTIONAL)), values
        if kind == "capacitor":
            return capacitor.CapacitorArray(**params.take(values, path, CAPACITOR_PARAMETERS,
                                                          CAPACITOR_OPTIONAL)), values
        if kind == "pnp":
            return pnp.PnpArray(**params.take(values, path, PNP_PARAMETERS, PNP_OPTIONAL)), values
        if kind == "block":
            block = Block(params.take(values, path, BLOCK_PARAMETERS))
            _check_block(block)
            return block, values
    except (ValueError, TypeError, AttributeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    raise ParameterError(f"{path}: primitive must be 'nfet', 'array', 'resistor', 'capacitor', 'pnp' or "
                         f"'block', not {kind!r}")


def _check_block(block):
    sizes = block["sizes"]
    if not isinstance(sizes, dict) or not sizes:
        raise ValueError("sizes must be a table of names and numbers")
    for name, value in sizes.items():
        count = name.endswith(("_fingers", "_units"))
        if isinstance(value, bool) or not isinstance(value, int if count else (int, float)) \
                or not math.isfinite(value) or value <= 0:
            kind = "a whole number of at least 1" if count else "a positive number"
            raise ValueError(f"size {name} must be {kind}, not {value!r}")
        if value > (MAX_COUNT if count else MAX_SIZE):
            raise ValueError(f"size {name} {value} is above the largest drawable "
                             f"{MAX_COUNT if count else MAX_SIZE:g}")
    for prefix in [key[:-len("_fingers")] for key in sizes if key.endswith("_fingers")]:
        for name in (f"{prefix}_width", f"{prefix}_length"):
            if name not in sizes:
                raise ValueError(f"size {prefix}_fingers is given without {name}")
    for name, (low, high) in BIAS_RANGES.items():
        value = block[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low < value <= high:
            raise ValueError(f"{name} must be a number above {low:g} and at most {high:g}, not {value!r}")


def nfet_unit(cell, root=CELLS):
    unit, _ = primitive(cell, root)
    if not isinstance(unit, nfet.NfetUnit):
        raise ParameterError(f"{parameter_file(cell, root)}: not an nfet unit")
    return unit


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def draw(cell, root=CELLS):
    """The cell's layout, its primitive inside a guard ring tied to the bulk terminal."""
    built, _ = primitive(cell, root)
    drawing = layout.new_layout()
    try:
        if isinstance(built, nfet.NfetUnit):
            top, outline, terminals = nfet.draw(drawing, built, cell)
            metal, bulk = "met1", "b"
        elif isinstance(built, array.MatchedArray):
            top, outline, terminals = array.draw(drawing, built, cell)
            metal, bulk = "met2", built.bulk
        elif isinstance(built, (resistor.ResistorArray, capacitor.CapacitorArray, pnp.PnpArray)):
            drawer = {resistor.ResistorArray: resistor, capacitor.CapacitorArray: capacitor, pnp.PnpArray: pnp}
            top, outline, _, terminals = drawer[type(built)].draw(drawing, built, cell)
            metal, bulk = "met2", built.bulk
        else:
            raise ValueError("a block has no layout generator yet")
        box = top.dbbox_per_layer(layout.layer_index(drawing, "diff"))
        diffusion = (box.left, box.bottom, box.right, box.top) if not box.empty() else ()
        if isinstance(built, pnp.PnpArray):
            # The emitters are p diffusion, which the latch-up distance does not bound.
            diffusion = ()
        guard_ring.draw(drawing, top, outline, net=bulk, diffusion=diffusion, label=bulk not in terminals)
    except ValueError as error:
        raise ParameterError(f"{parameter_file(cell, root)}: {error}") from None
    for name, box in terminals.items():
        where, box = box if isinstance(box[0], str) else (metal, box)
        layout.pin(drawing, top, where, name, *box)
    return drawing, top


def write_gds(cell, path, root=CELLS):
    path = Path(path)
    path.unlink(missing_ok=True)
    drawing, _ = draw(cell, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(drawing, path)


# ------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------

def sizes(built):
    """Schematic sizes by the names that the xschem schematic carries."""
    if isinstance(built, Block):
        values = dict(built["sizes"])
        for prefix in [key[:-len("_fingers")] for key in values if key.endswith("_fingers")]:
            fingers = values[f"{prefix}_fingers"]
            # The block's devices are drawn as matched arrays, so they take the array's strips.
            values |= diffusion(prefix, values[f"{prefix}_width"] / fingers, fingers,
                                array.gap(values[f"{prefix}_length"]), fingers / 2, fingers / 2)
        return values

    if isinstance(built, resistor.ResistorArray):
        return {"width": built.width, "length": built.length,
                **{f"{letter}_units": built.units(letter) for letter in built.devices}}
    if isinstance(built, capacitor.CapacitorArray):
        return {"width": built.width, "length": built.length,
                **{f"{letter}_units": built.units(letter) for letter in built.devices}}
    if isinstance(built, pnp.PnpArray):
        units = {f"{letter}_units": built.units(letter) for letter in built.devices}
        total = sum(len(row) for row in built.grid())
        return units | {"dummy_units": total - sum(units.values())}

    if isinstance(built, array.MatchedArray):
        values = {"length": built.length}
        for letter in built.devices:
            fingers = built.fingers(letter)
            values |= diffusion(letter, built.finger(letter), fingers, built.gap, fingers / 2, fingers / 2)
        return values

    unit = built
    drains = (unit.fingers + 1) // 2
    return {"length": unit.length, "multiplier": unit.multiplier,
            **diffusion("unit", unit.width, unit.fingers, nfet.SD_GAP, drains, unit.fingers + 1 - drains)}


def diffusion(prefix, finger, fingers, strip, drains, sources):
    """Width, fingers and junctions of one device, from its strips of source and drain."""
    total = round(finger * fingers, 6)
    return {
        f"{prefix}_width":            total,
        f"{prefix}_fingers":          fingers,
        f"{prefix}_drain_area":       round(drains * finger * strip, 6),
        f"{prefix}_source_area":      round(sources * finger * strip, 6),
        f"{prefix}_drain_perimeter":  round(drains * 2 * (finger + strip), 6),
        f"{prefix}_source_perimeter": round(sources * 2 * (finger + strip), 6),
        f"{prefix}_drain_squares":    round(strip / total, 6),
        f"{prefix}_source_squares":   round(strip / total, 6),
    }


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
ASSIGNMENT = re.compile(r"(\w+)=(\S+)")


def resolve(text, values, source="netlist"):
    """Put numbers in place of size names, and fail on any size left as a name."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("*") or not line.strip():
            lines.append(line)
            continue

        def replace(match):
            key, value = match.groups()
            if value in values:
                return f"{key}={values[value]}"
            if not NUMBER.match(value):
                raise ParameterError(f"{source}:{number}: size {key}={value} is not a number")
            return match.group(0)

        lines.append(ASSIGNMENT.sub(replace, line))
    return "\n".join(lines) + "\n"


def rcfile():
    pdk = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    path = pdk / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise ParameterError(f"xschem set-up of the kit not found (PDK_ROOT and PDK): {path}")
    return path


def write_netlist(cell, path, root=CELLS):
    path = Path(path)
    bench = path.with_name(f"{cell}_bench.spice")
    path.unlink(missing_ok=True)
    bench.unlink(missing_ok=True)
    built, _ = primitive(cell, root)
    schematic = Path(root) / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise ParameterError(f"{schematic}: schematic is missing")
    path.parent.mkdir(parents=True, exist_ok=True)

    # xschem in batch writes nothing where HOME has no .xschem folder
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile()),
                   "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", folder, "-N", f"{cell}.spice", str(schematic)]
        run = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "HOME": str(home)})
        written = Path(folder) / f"{cell}.spice"
        if run.returncode != 0 or not written.is_file():
            raise ParameterError(f"xschem wrote no netlist for {schematic} (exit {run.returncode}): "
                                 f"{run.stderr.strip()[-400:]}")
        text = written.read_text()
    if f".subckt {cell} " not in text:
        raise ParameterError(f"{schematic}: netlist has no subcircuit {cell}")
    path.write_text(resolve(text, sizes(built), str(schematic)))
    if isinstance(built, Block):
        bench.write_text(f"* Bench parameters of {cell}, written by pangem from its parameter file\n"
                         + design.bench_parameters(built))
