# ----------------------------------------------------------------------
# netlist.py  flattened kit devices and terminal stress
# ----------------------------------------------------------------------
"""Flatten a SPICE netlist down to kit devices and find the largest terminal voltage.

Node and instance names follow ngspice's flattening, lower-cased: node n of
instance x2 inside top instance x1 is "x1.x2.n".
"""

import itertools
import re
from dataclasses import dataclass, field

import numpy as np

from nesqo import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")

_TOKEN = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{])+""")


@dataclass
class Device:
    path: str
    model: str
    terminals: dict = field(default_factory=dict)


@dataclass
class _Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class _Cell:
    name: str
    ports: list
    instances: list = field(default_factory=list)


# ----------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------

def _logical_lines(lines):
    joined = []
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"netlist: continuation with nothing before it: {raw.strip()!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _split(line):
    """Name, nodes and last positional word of a card, parameters dropped."""
    tokens = _TOKEN.findall(re.sub(r"\s*=\s*", "=", line.lower()))
    positional = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        positional.append(token)
    return tokens[0], positional


def _instance(line):
    name, positional = _split(line)
    if not positional:
        raise MeasurementError(f"netlist: instance without a cell: {line!r}")
    return _Instance(name, positional[:-1], positional[-1])


def _parse(text):
    cells = {}
    globals_ = set(GROUND)
    current = None
    for line in _logical_lines(text.splitlines()):
        word = line.split()[0].lower()
        if word == ".subckt":
            name, ports = _split(line)
            if current is not None:
                raise MeasurementError(f"netlist: .subckt {ports[0] if ports else ''} inside {current.name}")
            if not ports:
                raise MeasurementError(f"netlist: .subckt without a name: {line!r}")
            if ports[0] in cells:
                raise MeasurementError(f"netlist: subcircuit {ports[0]} defined twice")
            current = _Cell(ports[0], ports[1:])
        elif word == ".ends":
            if current is None:
                raise MeasurementError("netlist: .ends without .subckt")
            cells[current.name] = current
            current = None
        elif word == ".global":
            globals_.update(line.lower().split()[1:])
        elif word.startswith("x") and current is not None:
            current.instances.append(_instance(line))
    if current is not None:
        raise MeasurementError(f"netlist: subcircuit {current.name} has no .ends")
    return cells, globals_


# ----------------------------------------------------------------------
# flattening
# ----------------------------------------------------------------------

def _terminal_names(model, count, path):
    kind = model[len(KIT_PREFIX):]
    if kind.startswith(("nfet_", "pfet_")):
        names = ["d", "g", "s", "b"]
    elif kind.startswith("cap_mim_m3_"):
        names = ["c0", "c1"]
    elif re.match(r"res_\w*_po", kind):
        names = ["p", "m", "b"]
    else:
        return [f"t{k + 1}" for k in range(count)]
    if count != len(names):
        raise MeasurementError(f"netlist: {path} ({model}) has {count} nodes, expected {len(names)}")
    return names


def devices(text, top_lines):
    """Kit devices reached from the top-level X lines, with flattened node names."""
    cells, globals_ = _parse(text)
    if isinstance(top_lines, str):
        top_lines = top_lines.splitlines()
    top = [_instance(line) for line in _logical_lines(top_lines) if line[0].lower() == "x"]
    if not top:
        raise MeasurementError("netlist: no X instances among the top lines")

    found = []

    def expand(instances, prefix, ports, stack):
        for instance in instances:
            path = prefix + instance.name
            nodes = [ports.get(node, node if node in globals_ or not prefix else prefix + node)
                     for node in instance.nodes]
            if instance.cell.startswith(KIT_PREFIX):
                names = _terminal_names(instance.cell, len(nodes), path)
                found.append(Device(path, instance.cell, dict(zip(names, nodes))))
                continue
            cell = cells.get(instance.cell)
            if cell is None:
                raise MeasurementError(f"netlist: {path} uses undefined subcircuit {instance.cell}")
            if cell.name in stack:
                raise MeasurementError(f"netlist: {path} instantiates {cell.name} inside itself")
            if len(nodes) != len(cell.ports):
                raise MeasurementError(
                    f"netlist: {path} gives {len(nodes)} nodes to {cell.name}, which has {len(cell.ports)} ports")
            expand(cell.instances, path + ".", dict(zip(cell.ports, nodes)), stack + (cell.name,))

    expand(top, "", {}, ())
    return found


# ----------------------------------------------------------------------
# stress
# ----------------------------------------------------------------------

def stress(devices, voltages):
    """Largest |v_a - v_b| over time and terminal pairs: (vmax, device path, (a, b)).

    Nodes "0" and "gnd" are ground.
    """
    if not devices:
        raise MeasurementError("stress: no devices")
    waves = {}
    for node, values in voltages.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
            raise MeasurementError(f"stress: voltage of node {node} is empty or not finite")
        waves[node.lower()] = values
    lengths = {values.size for values in waves.values()}
    if len(lengths) > 1:
        raise MeasurementError(f"stress: node voltages have different lengths {sorted(lengths)}")
    samples = lengths.pop() if lengths else 1
    zero = np.zeros(samples)

    def wave(node, device):
        if node in GROUND:
            return zero
        if node not in waves:
            raise MeasurementError(f"stress: no voltage for node {node} of {device.path}")
        return waves[node]

    best = None
    for device in devices:
        for a, b in itertools.combinations(device.terminals, 2):
            value = float(np.abs(wave(device.terminals[a], device) - wave(device.terminals[b], device)).max())
            if best is None or value > best[0]:
                best = (value, device.path, (a, b))
    return best
