# ----------------------------------------------------------------------
# stress.py  largest terminal-pair voltage of every IP device
# ----------------------------------------------------------------------
from nesqo import netlist, sim, wave

TOP = "xdut vdd 0 iref en b0 b1 b2 vtune ip in qp qn nesqo"
LEVELS = ("spice/ind_q10.spice", "spice/nesqo_core.spice", "spice/nesqo.spice")
BANDS = (0, 4, 7)
VTUNES = (0.2, 1.6)
SAMPLE = 10e-12     # linearize grid, within 2 mV of a 2.44 GHz peak
STOP = 120e-9

corner = sim.Corner.from_env()

# every kit device of the IP, with ngspice's flattened node names
text = corner.netlist.read_text() + "".join((sim.ROOT / level).read_text() for level in LEVELS)
devices = netlist.devices(text, [TOP])
nodes = sorted({node for device in devices for node in device.terminals.values()} - {"0", "gnd"})
print(f"{len(devices)} devices on {len(nodes)} nodes")

# EN on at 1 ns, off at 50 ns and on again at 70 ns, with 200 ps edges
vdd = corner.vdd
enable = f"[ 0 0 1n 0 1.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} ]"

worst = (0.0, "", ("", ""))
for band in BANDS:
    for vtune in VTUNES:
        name = f"stress_b{band}_v{vtune:.1f}".replace(".", "p")
        params = {"ten": 1e-9, **sim.band_bits(band), "vtune": vtune, "sig": 0}
        vectors = [f"v({node})" for node in nodes]
        path = sim.write_deck(
            corner.folder / f"{name}.sp", f"nesqo stress at band {band}, VTUNE {vtune} V",
            corner.includes(), params, ["vvt vt_drv 0 {vtune}"],
            [f"alter @ven[pwl] = {enable}"]
            + ["save " + " ".join(vectors[k:k + 20]) for k in range(0, len(vectors), 20)]
            + [f"tran {sim.number(SAMPLE)} {sim.number(STOP)} 0 4p", "linearize"]
            + sim.wrdata(f"{name}.txt", vectors))
        sim.run(path, (f"{name}.txt",))

        data = wave.read(corner.folder / f"{name}.txt")
        voltages = {node: data[f"v({node})"] for node in nodes}
        found = netlist.stress(devices, voltages)
        print(f"band {band}, VTUNE {vtune}: {found[0]:.4f} V at {found[1]} {found[2][0]}-{found[2][1]}")
        if found[0] > worst[0]:
            worst = found
        (corner.folder / f"{name}.txt").unlink()

vmax, device, (first, second) = worst
print(f"worst device: {device}, terminals {first} and {second}")
print(f"vmax_v = {vmax:.4f}")
