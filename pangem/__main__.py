# ==================================================================
# __main__.py  Command line, layouts and netlists of cells
# ==================================================================
import argparse
import sys
from pathlib import Path

from . import cells
from .params import ParameterError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pangem")
    parser.add_argument("view", choices=("gds", "netlist", "cells"),
                        help="a view of each named cell, or the list of cells that signoff judges")
    parser.add_argument("names", nargs="*", metavar="cell")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--root", default=str(cells.CELLS), help="folder of the cells' parameter files")
    arguments = parser.parse_args(argv)

    if arguments.view == "cells":
        try:
            print(" ".join(cells.library()))
        except ParameterError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.names:
        parser.error("name at least one cell")

    # Every cell that can be built is built, and each failure is reported.
    failed = 0
    for cell in arguments.names:
        folder = Path(arguments.out) / arguments.view
        try:
            if arguments.view == "gds":
                target = folder / f"{cell}.gds"
                cells.write_gds(cell, target, arguments.root)
            else:
                target = folder / f"{cell}.spice"
                cells.write_netlist(cell, target, arguments.root)
        except ParameterError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {target}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
