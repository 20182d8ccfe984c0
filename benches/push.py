# ----------------------------------------------------------------------
# push.py  supply pushing at the 2.44 GHz setting
# ----------------------------------------------------------------------
import os

import numpy as np

from nesqo import measure, sim, wave

SUPPLIES = 5
EN_EDGE = 1e-9
SETTLED = 40e-9
CYCLES = 200
TARGET = 2.44e9

corner = sim.Corner.from_env()
vdd_min = float(os.environ["SIGNOFF_VDD_MIN"])
vdd_max = float(os.environ["SIGNOFF_VDD_MAX"])

# setting for 2.44 GHz at the corner's own supply
search = corner.folder / "search"
setting = sim.find_setting(lambda points: sim.oscillator_frequencies(corner, search, points))
print(f"setting: band {setting.band}, VTUNE {setting.vtune:.4f} V, {setting.frequency / 1e9:.5f} GHz")

# one maximum step and start time for every supply
start = EN_EDGE + SETTLED
stop = start + CYCLES / TARGET
supplies = np.linspace(vdd_min, vdd_max, SUPPLIES)
jobs = []
for index, vdd in enumerate(supplies):
    name = f"push_{index}"
    params = {"vdd": vdd, "ten": EN_EDGE, **sim.band_bits(setting.band), "vtune": setting.vtune, "sig": 0}
    path = sim.write_deck(
        corner.folder / f"{name}.sp", f"nesqo pushing at VDD {vdd:.4f} V",
        corner.includes(), params, ["vvt vt_drv 0 {vtune}"],
        ["save v(ip) v(in)", f"tran 2p {sim.number(stop)} {sim.number(start - 1e-9)} 2p"]
        + sim.wrdata(f"{name}.txt", ["v(ip)", "v(in)"]))
    jobs.append(sim.Job([path], (f"{name}.txt",)))
sim.run_all(jobs)

frequencies = []
for index, vdd in enumerate(supplies):
    data = wave.read(corner.folder / f"push_{index}.txt")
    frequency = measure.frequency(data["time"], data["v(ip)"] - data["v(in)"], start, stop)
    frequencies.append(frequency)
    print(f"VDD {vdd:.4f} V: {frequency / 1e9:.6f} GHz")

print(f"band = {setting.band}")
print(f"vtune_v = {setting.vtune:.4f}")
print(f"mhz_per_v = {measure.pushing_mhz_per_v(supplies, frequencies):.3f}")
