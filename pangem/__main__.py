# ==================================================================
# __main__.py  Command line: layouts and netlists of cells
# ==================================================================
import argparse
import sys
from pathlib import Path

from . import cells
from .params import ParameterError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pangem")
    parser.add_argument("view", choices=("gds", "netlist"))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build", help="build folder")
    arguments = parser.parse_args(argv)

    for cell in arguments.cells:
        try:
            if arguments.view == "gds":
                target = Path(arguments.out) / "gds" / f"{cell}.gds"
                cells.write_gds(cell, target)
            else:
                target = Path(arguments.out) / "netlist" / f"{cell}.spice"
                cells.write_netlist(cell, target)
        except ParameterError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
