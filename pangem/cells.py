# ==================================================================
# cells.py  Building a cell's layout and netlist
# ==================================================================
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import design, layout, params
from .params import ParameterError
from .primitives import array, guard_ring, nfet

CELLS = Path("cells")
NFET_PARAMETERS = ("width", "length", "fingers")
NFET_OPTIONAL = ("multiplier", "dummies", "gate_contacts", "bus_width")
ARRAY_PARAMETERS = ("width", "length", "unit_fingers", "rows", "devices")
ARRAY_OPTIONAL = ("dummies", "bulk", "track_width", "matched", "rf")
BLOCK_PARAMETERS = ("sizes", "ibias_ua", "lo_common_mode", "lo_amplitude")
DIFFUSION_END = 0.29      # um of source or drain diffusion a finger, for ad, as, pd and ps


class Block(dict):
    """A block drawn from its schematic, with sizes and bias from its parameter file."""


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
            taken = params.take(values, path, ARRAY_PARAMETERS, ARRAY_OPTIONAL)
            taken.pop("matched", None)
            taken.pop("rf", None)
            taken["rows"] = tuple(taken["rows"])
            taken["devices"] = {letter: tuple(nets) for letter, nets in taken["devices"].items()}
            return array.MatchedArray(**taken), values
        if kind == "block":
            block = Block(params.take(values, path, BLOCK_PARAMETERS))
            _check_sizes(block["sizes"], path)
            return block, values
    except (ValueError, TypeError, AttributeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    raise ParameterError(f"{path}: primitive must be 'nfet', 'array' or 'block', not {kind!r}")


def _check_sizes(sizes, path):
    if not isinstance(sizes, dict) or not sizes:
        raise ParameterError(f"{path}: sizes must be a table of names and numbers")
    for name, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ParameterError(f"{path}: size {name} must be a positive number, not {value!r}")


def nfet_unit(cell, root=CELLS):
    unit, _ = primitive(cell, root)
    if not isinstance(unit, nfet.NfetUnit):
        raise ParameterError(f"{parameter_file(cell, root)}: not an nfet unit")
    return unit


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def draw(cell, root=CELLS):
    """The cell's layout: its primitive inside a guard ring tied to the bulk terminal."""
    built, values = primitive(cell, root)
    drawing = layout.new_layout()
    if isinstance(built, nfet.NfetUnit):
        top, outline, terminals = nfet.draw(drawing, built, cell)
        metal, bulk = "met1", "b"
    else:
        top, outline, terminals = array.draw(drawing, built, cell)
        metal, bulk = "met2", built.bulk
    guard_ring.draw(drawing, top, outline, net=bulk)
    for name, box in terminals.items():
        layout.pin(drawing, top, metal, name, *box)
    return drawing, top


def write_gds(cell, path, root=CELLS):
    drawing, _ = draw(cell, root)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(drawing, path)


# ------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------

def sizes(built):
    """Schematic sizes by the names that the xschem schematic carries."""
    if isinstance(built, Block):
        values = dict(built["sizes"])
        for name in [key[:-len("_width")] for key in values if key.endswith("_width")]:
            if f"{name}_fingers" not in values:
                continue
            fingers, total = values[f"{name}_fingers"], values[f"{name}_width"]
            finger = total / fingers
            drains, sources = (fingers + 1) // 2, fingers // 2 + 1
            values |= {
                f"{name}_ad": round(drains * finger * DIFFUSION_END, 6),
                f"{name}_as": round(sources * finger * DIFFUSION_END, 6),
                f"{name}_pd": round(drains * 2 * (finger + DIFFUSION_END), 6),
                f"{name}_ps": round(sources * 2 * (finger + DIFFUSION_END), 6),
                f"{name}_nrd": round(DIFFUSION_END / total, 6),
                f"{name}_nrs": round(DIFFUSION_END / total, 6),
            }
        return values

    if isinstance(built, array.MatchedArray):
        values = {"length": built.length}
        strip = built.gap
        for letter in built.devices:
            fingers = built.fingers(letter)
            total = round(fingers * built.width, 6)
            values |= {
                f"width_{letter}": total,
                f"fingers_{letter}": fingers,
                f"drain_area_{letter}": round(fingers / 2 * built.width * strip, 6),
                f"source_area_{letter}": round(fingers / 2 * built.width * strip, 6),
                f"drain_perimeter_{letter}": round(fingers / 2 * 2 * (built.width + strip), 6),
                f"source_perimeter_{letter}": round(fingers / 2 * 2 * (built.width + strip), 6),
                f"squares_{letter}": round(strip / total, 6),
            }
        return values

    unit = built
    strips = unit.fingers + 1
    drains = (unit.fingers + 1) // 2
    sources = strips - drains
    strip = nfet.SD_GAP
    finger = unit.width
    return {
        "length": unit.length,
        "width_total": unit.total_width,
        "fingers": unit.fingers,
        "multiplier": unit.multiplier,
        "drain_area": round(drains * finger * strip, 6),
        "source_area": round(sources * finger * strip, 6),
        "drain_perimeter": round(drains * 2 * (finger + strip), 6),
        "source_perimeter": round(sources * 2 * (finger + strip), 6),
        "drain_squares": round(strip / unit.total_width, 6),
        "source_squares": round(strip / unit.total_width, 6),
    }


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
ASSIGNMENT = re.compile(r"(\w+)=(\S+)")


def resolve(text, values, source="netlist"):
    """Put numbers in place of size names; any size left as a name is an error."""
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
    built, _ = primitive(cell, root)
    schematic = Path(root) / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise ParameterError(f"{schematic}: schematic is missing")
    path = Path(path)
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
        bench = path.with_name(f"{cell}_bench.spice")
        bench.write_text(f"* Bench parameters of {cell}, written by pangem from its parameter file\n"
                         + design.bench_parameters(built))
