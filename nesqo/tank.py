# ----------------------------------------------------------------------
# tank.py  tank capacitance read from an extracted netlist
# ----------------------------------------------------------------------
"""Parasitic capacitance of the tank nodes in the extracted core.

Every other net counts as AC ground. The far core's tank nets swing in
quadrature, so their coupling adds capacitance and moves no frequency.
"""

import re
from dataclasses import dataclass

from nesqo import MeasurementError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum]?)", re.IGNORECASE)


def farads(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise MeasurementError(f"tank: '{text}' is not a capacitance")
    unit = match.group(2).lower()
    return float(match.group(1)) * (1e6 if unit == "meg" else SCALE[unit])


def capacitors(text, cell):
    """(net, net, F) of every plain capacitor inside .subckt cell."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c" and len(words) >= 4:
            found.append((words[1], words[2], farads(words[3])))
    if not found:
        raise MeasurementError(f"tank: no capacitor in .subckt {cell}")
    return found


@dataclass
class Tank:
    positive: float
    negative: float
    coupling: float

    @property
    def differential(self):
        """Between the tank nodes: the coupling plus both ground legs in series."""
        legs = self.positive * self.negative / (self.positive + self.negative)
        return self.coupling + legs


def tank(caps, positive, negative):
    """Each node's capacitance to AC ground and the coupling between them."""
    ground = {positive: 0.0, negative: 0.0}
    coupling = 0.0
    for a, b, value in caps:
        pair = {a, b}
        if pair == {positive, negative}:
            coupling += value
        elif positive in pair or negative in pair:
            ground[positive if positive in pair else negative] += value
    return Tank(ground[positive], ground[negative], coupling)
