# ==================================================================
# network.py  Resistance to device terminals in extracted netlists
# ==================================================================
import math
import re
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROLES     = ("gate", "source", "drain")
MODEL     = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SHORT_OHM = 1e-6          # below it a resistor is merged as a short


class NetworkError(Exception):
    """An extracted netlist that cannot be read or solved."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str               # nodes, as extracted
    gate: str
    source: str
    bulk: str
    model: str


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohm: float


@dataclass
class Netlist:
    path: Path
    cell: str
    pins: tuple
    transistors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def net(self, node):
        """The net of a node, its bare name being the pin and its pieces NET__suffix."""
        if node in self.pins:
            return node
        owners = [pin for pin in self.pins if node.startswith(pin + "__")]
        if owners:
            return max(owners, key=len)
        return node.split("__", 1)[0]


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def _lines(path, text):
    """Logical lines with their line numbers, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetworkError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def _value(path, number, token, kind):
    try:
        return float(token)
    except ValueError:
        raise NetworkError(f"{path}:{number}: cannot read the {kind} value {token!r}") from None


def _element(netlist, path, number, line):
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind in "XM":
        values = [index for index, token in enumerate(tokens) if "=" in token]
        end = values[0] if values else len(tokens)
        nodes, model = tokens[1:end - 1], tokens[end - 1] if end > 1 else ""
        if len(nodes) != 4 or not MODEL.match(model) or not all("=" in token for token in tokens[end:]):
            raise NetworkError(f"{path}:{number}: cannot read device line: {line}")
        netlist.transistors.append(Transistor(tokens[0], *nodes, model))
    elif kind == "R":
        if len(tokens) != 4:
            raise NetworkError(f"{path}:{number}: cannot read resistor line: {line}")
        ohm = _value(path, number, tokens[3], "resistor")
        if not math.isfinite(ohm) or ohm <= 0:
            raise NetworkError(f"{path}:{number}: resistor {tokens[0]} of {tokens[3]} ohm is no finite "
                               f"positive value")
        netlist.resistors.append(Resistor(tokens[0], tokens[1], tokens[2], ohm))
    elif kind == "C":
        if len(tokens) != 4:
            raise NetworkError(f"{path}:{number}: cannot read capacitor line: {line}")
        _value(path, number, tokens[3], "capacitor")
    else:
        raise NetworkError(f"{path}:{number}: cannot read line: {line}")


def read(path, cell):
    """The subcircuit of a cell from its extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: extracted netlist is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetworkError(f"{path}: unreadable extracted netlist: {error}") from None

    netlist, inside, closed = None, False, False
    for number, line in _lines(path, text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""

        # Other subcircuits of the file are skipped
        if not inside:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
                if netlist is not None:
                    raise NetworkError(f"{path}:{number}: second subcircuit {cell}")
                netlist, inside = Netlist(path, cell, tuple(tokens[2:])), True
            continue

        # Body of the cell
        if not tokens or keyword.startswith("*"):
            continue
        if keyword == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell):
                raise NetworkError(f"{path}:{number}: {line} closes no subcircuit {cell}")
            inside, closed = False, True
            continue
        _element(netlist, path, number, line)

    if netlist is None:
        raise NetworkError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise NetworkError(f"{path}: subcircuit {cell} has no .ends")
    return netlist


# ------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------

def terminals(netlist, net, role, gate_net=None, ends=None):
    """Nodes of the device terminals of one role on a net.

    For the gate, ends (two nets) keeps the devices whose diffusion lies on those nets. For a
    source or drain, devices whose gate is on the same net are left out, and gate_net keeps the
    devices whose gate is on that net.
    """
    if role not in ROLES:
        raise ValueError(f"role must be one of {ROLES}, not {role!r}")
    if role == "gate":
        if gate_net is not None:
            raise ValueError("gate_net applies to a source or drain")
        found = [device.gate for device in netlist.transistors
                 if netlist.net(device.gate) == net
                 and (ends is None or {netlist.net(device.drain), netlist.net(device.source)} == set(ends))]
        return found
    if ends is not None:
        raise ValueError("ends apply to a gate")

    # Magic lists the diffusion pins of a finger in the order it finds them, so either can be the source.
    found = []
    for device in netlist.transistors:
        gate = netlist.net(device.gate)
        if gate == net or (gate_net is not None and gate != gate_net):
            continue
        found += [node for node in (device.drain, device.source) if netlist.net(node) == net]
    return found


# ------------------------------------------------------------------
# Nodal analysis
# ------------------------------------------------------------------

def resistance(netlist, port, ends):
    """Ohms from the port node to every node of ends, these tied together."""
    ends = set(ends)
    if not ends:
        raise NetworkError(f"{netlist.path}: no terminal to reach from {port}")
    net = netlist.net(port)
    touching = {}
    for resistor in netlist.resistors:
        touching.setdefault(resistor.first, []).append(resistor)
        touching.setdefault(resistor.second, []).append(resistor)

    # Nodes reached from the port
    reached, queue = {port}, deque([port])
    while queue:
        node = queue.popleft()
        for resistor in touching.get(node, ()):
            for other in (resistor.first, resistor.second):
                if other not in reached:
                    if netlist.net(other) != net:
                        raise NetworkError(f"{netlist.path}: resistor {resistor.name} joins {net} "
                                           f"to {netlist.net(other)}")
                    reached.add(other)
                    queue.append(other)
    apart = sorted(ends - reached)
    if apart:
        if not any(netlist.net(resistor.first) == net for resistor in netlist.resistors):
            raise NetworkError(f"{netlist.path}: net {net} has no resistor, so {len(apart)} of its "
                               f"{len(ends)} terminals are not reached from {port}")
        raise NetworkError(f"{netlist.path}: {len(apart)} of {len(ends)} terminals on {net} are not "
                           f"connected to {port}, the first {apart[0]}")

    # Resistors under SHORT_OHM are merged as shorts, because their conductance would swamp the
    # others in the matrix and cost digits of the result.
    owner = {node: node for node in reached}

    def root(node):
        while owner[node] != node:
            owner[node] = owner[owner[node]]
            node = owner[node]
        return node

    branches = [resistor for resistor in netlist.resistors if resistor.first in reached]
    for resistor in branches:
        if resistor.ohm < SHORT_OHM:
            owner[root(resistor.first)] = root(resistor.second)
    ground = {root(node) for node in ends}
    if root(port) in ground:
        return 0.0

    # Conductance matrix with the terminals merged into ground
    index = {node: number for number, node in enumerate(sorted({root(node) for node in reached} - ground))}
    conductance = np.zeros((len(index), len(index)))
    for resistor in branches:
        first, second = root(resistor.first), root(resistor.second)
        if resistor.ohm < SHORT_OHM or first == second:
            continue
        first, second = index.get(first), index.get(second)
        siemens = 1.0 / resistor.ohm
        for one, other in ((first, second), (second, first)):
            if one is not None:
                conductance[one, one] += siemens
                if other is not None:
                    conductance[one, other] -= siemens
    current = np.zeros(len(index))
    current[index[root(port)]] = 1.0
    try:
        voltage = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError as error:
        raise NetworkError(f"{netlist.path}: network of {net} cannot be solved: {error}") from None
    ohm = float(voltage[index[root(port)]])
    if not math.isfinite(ohm) or ohm <= 0:
        raise NetworkError(f"{netlist.path}: network of {net} gives {ohm} ohm")
    return ohm


def terminal_resistance(netlist, net, role, gate_net=None, ends=None):
    """Ohms from the pin of a net to every terminal of one role on it, tied together."""
    if net not in netlist.pins:
        raise NetworkError(f"{netlist.path}: {net} is no pin of {netlist.cell}")
    found = terminals(netlist, net, role, gate_net, ends)
    if not found:
        what = f" between {' and '.join(ends)}" if ends else ""
        raise NetworkError(f"{netlist.path}: no {role} terminal on {net}{what}")
    return resistance(netlist, net, found)
