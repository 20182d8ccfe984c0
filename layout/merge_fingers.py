#-----------------------------------------------------------------------
# merge_fingers.py  Magic's core netlist with fingers merged per device
#-----------------------------------------------------------------------
"""Flatten Magic's hierarchical netlist of the drawn core and merge the
fingers of each generated MOS back into one instance (nf, total W, summed
junction areas and perimeters). The capacitors are those of Magic's flat
netlist, one per pair of nets, with the substrate's share moved from the
VBS well to VSS, and those of the top cell's .ext on nets that Magic's
netlists leave without any."""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def read_netlist(path):
    text = open(path).read().replace("\n+", " ")
    cells = OrderedDict()
    top = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "lines": []}
            cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current["lines"].append(words)
        else:
            top.append(words)
    return cells, top


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = float(value)
    return values


def merge_mos(instance, fingers):
    """One device from fingers that share gate, body and the pair of diffusion nets."""
    drain, gate, source, body, model = fingers[0][:5]
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for nets in fingers:
        values = parameters(nets[5:])
        total["w"] += values["w"]
        if nets[0] == drain:
            total["ad"] += values["ad"]
            total["pd"] += values["pd"]
            total["as"] += values["as"]
            total["ps"] += values["ps"]
        else:
            total["ad"] += values["as"]
            total["pd"] += values["ps"]
            total["as"] += values["ad"]
            total["ps"] += values["pd"]
    length = parameters(fingers[0][5:])["l"]
    return (f"X{instance} {drain} {gate} {source} {body} {model} l={length:g} "
            f"w={total['w']:g} nf={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g}")


def split(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1], names[-1], [word for word in words[1:] if "=" in word]


def expand(name, cell, nets, out, prefix=True):
    mapping = dict(zip(cell["ports"], nets))

    def net(node):
        return mapping.get(node, f"{name}_{node}" if prefix else node)

    groups = OrderedDict()
    for words in cell["lines"]:
        kind = words[0][0].upper()
        if kind == "X":
            terminals, model, params = split(words)
            terminals = [net(node) for node in terminals]
            if MOS.match(model):
                drain, gate, source, body = terminals
                key = (gate, body, frozenset((drain, source)), model, parameters(params)["l"])
                groups.setdefault(key, []).append([drain, gate, source, body, model] + params)
            else:
                out["devices"].append(" ".join([f"X{name}_{words[0][1:]}"] + terminals + [model] + params))
    for index, fingers in enumerate(groups.values()):
        suffix = "" if len(groups) == 1 else f"_{index}"
        out["devices"].append(merge_mos(name + suffix, fingers))


def flat_capacitors(path):
    _, top = read_netlist(path)
    return [(words[1], words[2], words[3]) for words in top if words[0][0].upper() == "C"]


def in_well(devices, well):
    """Nets of the MOS devices whose body is the isolated p-well."""
    nets = set()
    for line in devices:
        words = line.split()
        if len(words) > 5 and MOS.match(words[5]) and words[4] == well:
            nets.update(words[1:4])
    return nets


def substrate_to_ground(caps, devices, well="VBS", ground="VSS"):
    """Magic writes every net's substrate capacitance to the VBS well (failure
    35). Only the nets of the devices in that well face it; for the rest it
    is substrate, which the taps hold at VSS, so VSS's own share drops out."""
    inside = in_well(devices, well)
    moved = []
    for a, b, value in caps:
        if well in (a, b):
            other = b if a == well else a
            if other not in inside:
                a, b = other, ground
        if a != b:
            moved.append((a, b, value))
    return moved


def ext_capacitors(path, written, known, ground="VSS"):
    """Top-cell capacitors of Magic's .ext on nets that its netlists leave
    without any capacitor: the isolated p-wells of the source nodes
    (failure 42). Each node's own substrate share goes to ground. Values in
    the .ext are in aF; a partner net unknown to the netlist is skipped."""
    have = {net for a, b, _ in written for net in (a, b)}
    wanted = lambda net: net in known and net not in have
    found, skipped = [], 0.0
    with open(path) as file:
        for line in file:
            words = line.split()
            if len(words) >= 4 and words[0] == "cap":
                a, b, value = words[1].strip('"'), words[2].strip('"'), float(words[3]) * 1e-18
                if wanted(a) or wanted(b):
                    if a in known and b in known:
                        found.append((a, b, f"{value:.6g}"))
                    else:
                        skipped += value
            elif len(words) >= 4 and words[0] == "node" and wanted(words[1].strip('"')):
                found.append((words[1].strip('"'), ground, f"{float(words[3]) * 1e-18:.6g}"))
    return found, skipped


def main(source, flat, ext, target):
    cells, _ = read_netlist(source)
    core = cells.pop("nesqo_core")
    out = {"devices": [], "caps": []}
    for words in core["lines"]:
        if words[0][0].upper() == "X" and split(words)[1] in cells:
            terminals, model, _ = split(words)
            expand(words[0][1:], cells[model], terminals, out)
        else:
            expand("top", {"ports": [], "lines": [words]}, [], out, prefix=False)
    out["caps"] = substrate_to_ground(flat_capacitors(flat), out["devices"])
    known = {net for line in out["devices"] for net in split(line.split())[0]} | set(core["ports"])
    added, skipped = ext_capacitors(ext, out["caps"], known)
    out["caps"] += added
    print(f"merge_fingers: {len(added)} capacitors from the .ext on nets with none in the netlist, "
          f"{skipped * 1e15:.2f} fF to nets the netlist lacks skipped")

    with open(target, "w") as file:
        file.write("* nesqo_core extracted by Magic, fingers merged per device (layout/merge_fingers.py)\n")
        file.write(f".subckt nesqo_core {' '.join(core['ports'])}\n")
        for line in out["devices"]:
            file.write(line + "\n")
        for index, (a, b, value) in enumerate(out["caps"]):
            file.write(f"C{index} {a} {b} {value}\n")
        file.write(".ends nesqo_core\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: merge_fingers.py MAGIC_SPICE FLAT_SPICE TOP_EXT MERGED_SPICE")
    main(*sys.argv[1:5])
