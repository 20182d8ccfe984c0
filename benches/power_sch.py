# ----------------------------------------------------------------------
# power_sch.py  supply power of the wired schematic core
# ----------------------------------------------------------------------
# The specification bounds supply power on the schematic as well as on
# the extracted core (osc). This run puts the core's xschem netlists,
# wrapped with their estimated wire loads (spice/nesqo_wires.spice), in
# place of the drawn core; the buffers come through $SIGNOFF_NETLIST.
from nesqo import sim

# the core's schematic as signoff/nesqo.toml names it for LVS (make layout)
CORE = ["build/layout/nesqo_core.spice", "spice/nesqo_wires.spice"]
START, STOP = 60e-9, 80e-9

corner = sim.Corner.from_env()

# the top level with the wired core in place of nesqo_core
top = (sim.ROOT / "spice/nesqo.spice").read_text()
if top.count(" nesqo_core\n") != 1:
    raise SystemExit("power_sch: spice/nesqo.spice has no single nesqo_core instance")
wired = corner.folder / "nesqo_wired.spice"
wired.write_text(top.replace(" nesqo_core\n", " nesqo_core_wired\n"))

circuit = [level for level in sim.CIRCUIT if level != "spice/nesqo.spice"] + CORE + [str(wired)]
deck = sim.write_deck(
    corner.folder / "power_sch.sp", "nesqo supply power, schematic core with wire loads",
    corner.includes(circuit), {"ten": sim.EN_EDGE, **sim.band_bits(4), "vtune": 0.9, "sig": 0},
    ["vvt vt_drv 0 {vtune}"],
    ["save v(vdd) i(vdd)",
     f"tran 2p {sim.number(STOP)} 0 4p",
     "let p_vdd = -v(vdd)*i(vdd)",
     f"meas tran p_avg avg p_vdd from={sim.number(START)} to={sim.number(STOP)}",
     "let p_mw = p_avg*1e3",
     "print p_mw > power_sch.txt"])
sim.run(deck, expect=("power_sch.txt",))
print(f"p_mw = {sim.read_print(corner.folder / 'power_sch.txt')['p_mw']:.3f}")
