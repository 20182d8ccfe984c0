# ----------------------------------------------------------------------
# stress.py  largest terminal-pair voltage of every IP device
# ----------------------------------------------------------------------
import os

from nesqo import netlist, sim, wave

TOP = "xdut vdd 0 iref en b0 b1 b2 vtune ip in qp qn nesqo"
LEVELS = ("spice/ind_q10.spice", "spice/nesqo.spice")
SAMPLE = 10e-12     # linearize grid, within 2 mV of a 2.44 GHz peak
EDGE = 200e-12

# EN on, off and on at band 7, then every corner of bands 0, 4 and 7 against
# VTUNE 0.2 and 1.6 V, each held until the swing has settled
EN_EVENTS = ((1e-9, 1), (40e-9, 0), (55e-9, 1))
STATES = (         # from, band, VTUNE
    (0.0,    7, 1.6),
    (95e-9,  7, 0.2),
    (115e-9, 4, 0.2),
    (135e-9, 4, 1.6),
    (155e-9, 0, 1.6),
    (175e-9, 0, 0.2),
)
STOP = 195e-9

corner = sim.Corner.from_env()
supplies = sorted({round(corner.vdd, 4), round(float(os.environ["SIGNOFF_VDD_MAX"]), 4)})

# every kit device of the IP, with ngspice's flattened node names
text = corner.netlist.read_text() + "".join((sim.ROOT / level).read_text() for level in LEVELS)
devices = netlist.devices(text, [TOP])
nodes = sorted({node for device in devices for node in device.terminals.values()} - {"0", "gnd"})
vectors = [f"v({node})" for node in nodes]
print(f"{len(devices)} devices on {len(nodes)} nodes")


def steps(events, stop):
    """PWL points that hold each value until the next event, with EDGE-long edges."""
    points = [(0.0, events[0][1])]
    for (time, value), (_, previous) in zip(events[1:], events):
        points += [(time, previous), (time + EDGE, value)]
    return points + [(stop, events[-1][1])]


worst = (0.0, "", ("", ""), 0.0)
for vdd in supplies:
    name = f"stress_{vdd:.2f}".replace(".", "p")
    enable = steps([(0.0, 0)] + list(EN_EVENTS), STOP)
    bits = {bit: steps([(time, vdd * ((band >> bit) & 1)) for time, band, _ in STATES], STOP) for bit in range(3)}
    tune = steps([(time, vtune) for time, _, vtune in STATES], STOP)

    params = {"vdd": vdd, "ten": sim.EN_EDGE, **sim.band_bits(STATES[0][1]), "vtune": STATES[0][2], "sig": 0}
    control = [sim.alter_pwl("ven", [(t, v * vdd) for t, v in enable])]
    control += [sim.alter_pwl(f"vb{bit}", points) for bit, points in bits.items()]
    control += ["save " + " ".join(vectors[k:k + 20]) for k in range(0, len(vectors), 20)]
    control += [f"tran {sim.number(SAMPLE)} {sim.number(STOP)} 0 4p", "linearize"]
    control += sim.wrdata(f"{name}.txt", vectors)
    path = sim.write_deck(corner.folder / f"{name}.sp", f"nesqo stress at VDD {vdd} V, EN and band sequence",
                          corner.includes(), params, ["vvt vt_drv 0 " + sim.pwl(tune)], control)
    sim.run(path, (f"{name}.txt",))

    data = wave.read(corner.folder / f"{name}.txt")
    found = netlist.stress(devices, {node: data[f"v({node})"] for node in nodes})
    print(f"VDD {vdd} V: {found[0]:.4f} V at {found[1]} {found[2][0]}-{found[2][1]}")
    if found[0] > worst[0]:
        worst = found + (vdd,)
    (corner.folder / f"{name}.txt").unlink()

vmax, device, (first, second), vdd = worst
print(f"worst device: {device}, terminals {first} and {second}, at VDD {vdd} V")
print(f"vmax_v = {vmax:.4f}")
