# ----------------------------------------------------------------------
# tank.py  differential tank capacitance of both extracted cores
# ----------------------------------------------------------------------
import os
from pathlib import Path

from nesqo.tank import capacitors, tank

FF = 1e15

caps = capacitors(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "nesqo_core")
cores = {"i": tank(caps, "IPT", "INT"), "q": tank(caps, "QPT", "QNT")}

for name, core in cores.items():
    print(f"{name}_positive_ff = {core.positive * FF:.2f}")
    print(f"{name}_negative_ff = {core.negative * FF:.2f}")
    print(f"{name}_coupling_ff = {core.coupling * FF:.2f}")
    print(f"{name}_differential_ff = {core.differential * FF:.2f}")

# each node's extracted load: to ground, to the far plates of its MIMs and to its partner
nodes = [side + core.coupling for core in cores.values() for side in (core.positive, core.negative)]
print(f"wiring_max_ff = {max(nodes) * FF:.2f}")
print(f"balance_ff = {abs(cores['i'].differential - cores['q'].differential) * FF:.2f}")
