# ==================================================================
# cells.py  Building a cell's layout and netlist
# ==================================================================
import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path, PurePosixPath

from . import design, layout, params, tech
from .params import ParameterError
from .primitives import array, capacitor, guard_ring, nfet, pnp, resistor, rows

CELLS = Path("cells")
IMPLEMENTATION = Path("signoff/implementation.toml")
NFET_PARAMETERS = ("width", "length", "fingers")
NFET_OPTIONAL = ("multiplier", "dummies", "gate_contacts", "bus_width")
ARRAY_PARAMETERS = ("width", "length", "unit_fingers", "rows", "devices", "matched", "rf")
ARRAY_OPTIONAL = ("dummies", "bulk", "track_width", "gate_contacts", "gate_resistance", "ballast", "routing",
                  "spine_width", "right_spines", "crossed")
RESISTOR_PARAMETERS = ("width", "length", "rows", "devices")
RESISTOR_OPTIONAL = ("matched", "dummies", "bulk", "space", "track_width", "ballast", "spines")
CAPACITOR_PARAMETERS = ("width", "length", "rows", "devices")
CAPACITOR_OPTIONAL = ("matched", "bulk", "space", "track_width")
PNP_PARAMETERS = ("emitter", "rows", "devices")
PNP_OPTIONAL = ("matched", "dummies", "base", "bulk", "space", "track_width")
BLOCK_PARAMETERS = ("sizes", "ibias_ua", "lo_common_mode", "lo_amplitude")
BLOCK_OPTIONAL = ("parts",)

# Bounds of a block's values. Sizes are in um, or a count for names that end in _fingers or _units.
MAX_SIZE = 10000.0
MAX_COUNT = 1000
BIAS_RANGES = {"ibias_ua": (0.0, 1000.0), "lo_common_mode": (0.0, 1.98), "lo_amplitude": (0.0, 1.0)}
COUNT_ENDINGS = ("_fingers", "_units")

# What each attribute of a kit device takes, as its xschem symbol prints it into the netlist
DEVICE_SIZES = {
    "nfet_01v8":    {"L": "gate length", "W": "finger width", "nf": "count", "mult": "count",
                     "ad": "worked out", "as": "worked out", "pd": "worked out", "ps": "worked out",
                     "nrd": "worked out", "nrs": "worked out"},
    "res_high_po":  {"W": "width", "L": "length", "mult": "count"},
    "cap_mim_m3_1": {"W": "width", "L": "length", "MF": "count"},
}

# Bounds of each size in um by device, as the primitives that draw the device hold them
KIT_WIDTHS = {("res_high_po", "width"): tech.RES_WIDTHS}
LENGTH_BOUNDS = {
    ("nfet_01v8", "gate length"):   (tech.POLY_WIDTH, rows.MAX_LENGTH),
    ("nfet_01v8", "finger width"):  (tech.FET_WIDTH, rows.MAX_WIDTH),
    ("res_high_po", "length"):      (resistor.MIN_LENGTH, resistor.MAX_LENGTH),
    ("cap_mim_m3_1", "width"):      (tech.CAPM_WIDTH, tech.MAX_CAPM_SIDE),
    ("cap_mim_m3_1", "length"):     (tech.CAPM_WIDTH, tech.MAX_CAPM_SIDE),
}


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
            block = Block(params.take(values, path, BLOCK_PARAMETERS, BLOCK_OPTIONAL))
            _check_block(block, Path(root) / cell / f"{cell}.sch")
            return block, values
    except (ValueError, TypeError, AttributeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    raise ParameterError(f"{path}: primitive must be 'nfet', 'array', 'resistor', 'capacitor', 'pnp' or "
                         f"'block', not {kind!r}")


def _check_block(block, schematic):
    sizes = block["sizes"]
    if not isinstance(sizes, dict) or not sizes:
        raise ValueError("sizes must be a table of names and numbers")
    for name, value in sizes.items():
        count = name.endswith(COUNT_ENDINGS)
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
        given = [name for name in worked_out(prefix) if name in sizes]
        if given:
            raise ValueError(f"size {given[0]} is worked out from {prefix}_width and {prefix}_fingers, "
                             f"so the file cannot give it")
    for name, (low, high) in BIAS_RANGES.items():
        value = block[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low < value <= high:
            raise ValueError(f"{name} must be a number above {low:g} and at most {high:g}, not {value!r}")
    _check_devices(sizes, schematic)


def worked_out(prefix):
    """The sizes of a device that sizes() works out from its width and fingers."""
    return [name for name in diffusion(prefix, 1.0, 1, 1.0, 1, 1) if not name.endswith(("_width", "_fingers"))]


def _check_devices(sizes, schematic):
    """Every size on a kit device of the schematic, within the bounds of that device."""
    uses = []
    for line, device, kind, attributes in components(schematic):
        known = DEVICE_SIZES.get(kind, {})
        for attribute, value in attributes.items():
            role = known.get(attribute)
            if role and IDENTIFIER.match(value):
                uses.append((line, device, kind, attributes, attribute, role, value))
            elif value in sizes and not known:
                raise ValueError(f"size {value} is on {device} ({kind}), a device whose bounds are not known here")
            elif value in sizes:
                raise ValueError(f"size {value} is on {attribute} of {device} ({kind}), which takes no size "
                                 f"of the block")

    # A size on a worked-out attribute is replaced by sizes(), so it is refused rather than dropped.
    for _, device, kind, _, attribute, role, name in uses:
        if role == "worked out" and name in sizes:
            raise ValueError(f"size {name} is on {attribute} of {device} ({kind}), which is worked out from the "
                             f"width and fingers")

    # A missing count of fingers is reported alone, without the sizes worked out from it.
    used = list(dict.fromkeys(name for *_, name in uses))
    fingers = [name for name in [*used, *sizes] if name.endswith("_fingers")]
    derived = {name for count in fingers for name in worked_out(count.removesuffix("_fingers"))}
    missing = [name for name in used if name not in sizes and name not in derived]
    unknown = [name for name in sizes if name not in used]
    if missing:
        extra = f", and unknown size {', '.join(unknown)}" if unknown else ""
        raise ValueError(f"missing size {', '.join(missing)} of {schematic.name}{extra}")
    if unknown:
        raise ValueError(f"unknown size {', '.join(unknown)}, which no device of {schematic.name} takes")

    # counts by name, so that a finger width is never worked out from a length
    for _, device, kind, _, attribute, role, name in uses:
        if role == "count" and not name.endswith(COUNT_ENDINGS):
            raise ValueError(f"size {name} is the count {attribute} of {device} ({kind}), so its name must end "
                             f"in {' or '.join(COUNT_ENDINGS)}")
        if role not in ("count", "worked out") and name.endswith(COUNT_ENDINGS):
            raise ValueError(f"size {name} is the {role} of {device} ({kind}), a length in um, so its name "
                             f"cannot end in {' or '.join(COUNT_ENDINGS)}")

    for line, device, kind, attributes, attribute, role, name in uses:
        if role in ("count", "worked out"):
            continue
        where = f"{device} ({kind})"
        value, label = sizes[name], name
        if role == "finger width":
            fingers = _fingers(attributes.get("nf", "1"), sizes)
            if fingers is None:
                raise ParameterError(f"{schematic}:{line}: nf={attributes['nf']} of {device} is no whole number, "
                                     f"so the finger width of {name} cannot be worked out")
            value, label = round(value / fingers, 6), f"{name} / {attributes.get('nf', '1')}"
        if (kind, role) in KIT_WIDTHS:
            widths = KIT_WIDTHS[kind, role]
            if not any(abs(value - width) < 1e-9 for width in widths):
                listed = ", ".join(map(str, widths[:-1])) + f" or {widths[-1]}"
                raise ValueError(f"size {label} {value} um is the {role} of {where}, which must be one that the "
                                 f"kit models, {listed} um")
            continue
        low, high = LENGTH_BOUNDS[kind, role]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"size {label} {value} um is the {role} of {where}, which must lie from {low} to "
                             f"{high} um")
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"size {label} {value} um is the {role} of {where}, which must be on the "
                             f"{tech.GRID} um grid")


def _fingers(value, sizes):
    if value in sizes:
        return sizes[value]
    if re.fullmatch(r"\d+", value) and int(value) > 0:
        return int(value)
    return None


def nfet_unit(cell, root=CELLS):
    unit, _ = primitive(cell, root)
    if not isinstance(unit, nfet.NfetUnit):
        raise ParameterError(f"{parameter_file(cell, root)}: not an nfet unit")
    return unit


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def draw(cell, root=CELLS):
    """The cell's layout: its primitive inside a guard ring tied to the bulk terminal, or a block's
    library cells placed and wired."""
    built, _ = primitive(cell, root)
    if isinstance(built, Block):
        # imported here, since the block's generator draws its parts through this module
        from . import mixer_layout
        drawing, top, _ = mixer_layout.draw(cell, built, root)
        return drawing, top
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

    if isinstance(built, (resistor.ResistorArray, capacitor.CapacitorArray)):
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


# ------------------------------------------------------------------
# Schematic devices
# ------------------------------------------------------------------

IDENTIFIER = re.compile(r"^[A-Za-z_]\w*$")
ATTRIBUTE = re.compile(r'\s*(\w+)=("(?:[^"\\]|\\.)*"|[^\s"]*)\s*')


def components(schematic):
    """Each component of an xschem schematic as its line, name, device kind and attributes."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise ParameterError(f"{schematic}: schematic is missing")
    try:
        text = schematic.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{schematic}: unreadable schematic: {error}") from None

    found = []
    for line, fields in _records(text, schematic):
        if fields[0] != "C":
            continue
        if len(fields) != 7:
            raise ParameterError(f"{schematic}:{line}: garbled schematic, a component takes a symbol, a place "
                                 f"and attributes, not {len(fields) - 1} fields")
        attributes = _attributes(fields[6], f"{schematic}:{line}")
        stem = PurePosixPath(fields[1]).stem
        kind = attributes.get("model", stem)

        # A kit symbol prints its model into the netlist, so a model that is not the symbol's own is taken
        # for a device of unknown bounds.
        if kind != stem:
            kind = f"{kind} on {stem}.sym"
        found.append((line, attributes.get("name", f"the component of line {line}"), kind, attributes))
    return found


def _records(text, source):
    """The objects of an xschem file, each its first line and its fields, braced fields whole."""
    records, fields, word, depth, line, start, opened = [], [], "", 0, 1, 1, 1
    index = 0
    while index < len(text):
        char = text[index]
        if depth and char == "\\":
            word += text[index:index + 2]
            line += text[index + 1:index + 2] == "\n"
            index += 2
            continue
        if depth:
            depth += {"{": 1, "}": -1}.get(char, 0)
            if depth:
                word += char
            else:
                fields.append(word)
                word = ""
        elif char == "{" or char.isspace():
            if word:
                fields.append(word)
                word = ""
            if char == "{":
                start = line if not fields else start
                depth, opened = 1, line
            elif char == "\n" and fields:
                records.append((start, fields))
                fields = []
        else:
            start = line if not fields and not word else start
            word += char
        line += char == "\n"
        index += 1
    if depth:
        raise ParameterError(f"{source}:{opened}: garbled schematic, a brace opened here is never closed")
    if word:
        fields.append(word)
    if fields:
        records.append((start, fields))
    return records


def _attributes(text, where):
    found, index = {}, 0
    while index < len(text):
        match = ATTRIBUTE.match(text, index)
        if not match or match.end() == index:
            if text[index:].strip():
                raise ParameterError(f"{where}: garbled attributes at {text[index:index + 20]!r}")
            break
        key, value = match.groups()
        if key in found:
            raise ParameterError(f"{where}: garbled attributes, {key} is given twice")
        found[key] = value[1:-1] if value.startswith('"') else value
        index = match.end()
    return found
