# ==================================================================
# units.py  Unit patterns and matched groups of the arrays
# ==================================================================
import math
import re

from .. import tech
from ..layout import floor_grid
from ..tech import snap

NET = re.compile(r"^[a-z][a-z0-9_]*$")
LETTER = re.compile(r"^[A-Z]$")


def check_number(name, value, low, high):
    """A length in um on the grid, from low to high."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number in um, not {value!r}")
    if abs(snap(value) - value) > 1e-9:
        raise ValueError(f"{name} {value} um is off the {tech.GRID} um grid")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name} {value} um must lie from {low} to {high} um")


def matched_groups(groups, devices):
    """Groups of members, each member a frozenset of declared device letters."""
    if not isinstance(groups, (list, tuple)):
        raise ValueError(f"matched must be a list of groups, not {groups!r}")
    found = []
    for group in groups:
        if not isinstance(group, (list, tuple)) or not all(isinstance(member, str) for member in group):
            raise ValueError(f"matched group {group!r} must be a list of device letters")
        members = []
        for member in group:
            letters = member.split("+")
            unknown = sorted(set(letters) - set(devices))
            if unknown:
                raise ValueError(f"matched group {list(group)} names unknown device {', '.join(unknown)}")
            if len(set(letters)) != len(letters) or any(set(letters) & other for other in members):
                raise ValueError(f"matched group {list(group)} names a device twice")
            members.append(frozenset(letters))
        if len(members) < 2:
            raise ValueError(f"matched group {list(group)} needs two members at least")
        found.append(tuple(members))
    return tuple(found)


def unit_rows(rows, devices, pitch, kind, largest_rows, largest_units, ends=0, rings=False):
    """The rows of a unit array as a tuple, each one run of declared letters that can be centred.

    ends is the count of dummy units that each row adds at both of its ends, and with rings the
    dummies also add as many rows above and below.
    """
    if isinstance(rows, list):
        rows = tuple(rows)
    if not isinstance(rows, tuple) or not rows or not all(isinstance(row, str) and row.strip() for row in rows):
        raise ValueError(f"rows must be a list of pattern strings, not {rows!r}")
    if len(rows) > largest_rows:
        raise ValueError(f"{len(rows)} rows is above the largest array of {largest_rows} rows")
    for row in rows:
        if " " in row:
            raise ValueError(f"row '{row}' holds a space, and a {kind} row is one run of units")
        for letter in row.strip():
            if letter not in devices:
                raise ValueError(f"row '{row}' places device {letter}, which is not declared")
    total = sum(len(row.strip()) + 2 * ends for row in rows)
    if rings:
        total = (len(rows) + 2 * ends) * (max(len(row) for row in rows) + 2 * ends)
    if total > largest_units:
        raise ValueError(f"{total} units is above the largest cell of {largest_units} units")
    unplaced = sorted(letter for letter in devices if not sum(row.count(letter) for row in rows))
    if unplaced:
        raise ValueError(f"device {', '.join(unplaced)} is declared but placed in no row")

    # Rows are centred on one axis, so that a symmetric pattern keeps its centroid.
    lengths = [len(row.strip()) for row in rows]
    for row, count in zip(rows, lengths):
        shift = (max(lengths) - count) * pitch / 2
        if abs(floor_grid(shift) - shift) > 1e-9:
            raise ValueError(f"row '{row}' cannot be centred on the {tech.GRID} um grid")
    return rows
