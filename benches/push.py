# ----------------------------------------------------------------------
# push.py  static supply pushing at 2.44 GHz
# ----------------------------------------------------------------------
import argparse
import os

import numpy as np

from nesqo import MeasurementError, measure, sim, wave

# Window of 200 cycles: at half the maximum step the figure moved by 0.61 % at
# tt and 0.56 % at ss_cold.
SUPPLIES = 5
SETTLED = 40e-9
CYCLES = 200
MAX_STEP = 4e-12
TARGET = 2.44e9

parser = argparse.ArgumentParser()
parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step in s, for the halving test")
step = parser.parse_args().max_step
tran = f"tran {sim.number(step / 2)} {{}} 0 {sim.number(step)}"

corner = sim.Corner.from_env()
vdd_min = float(os.environ["SIGNOFF_VDD_MIN"])
vdd_max = float(os.environ["SIGNOFF_VDD_MAX"])

# setting for 2.44 GHz at the corner's own supply
search = corner.folder / "search"
setting = sim.find_setting(lambda points: sim.oscillator_frequencies(corner, search, points),
                           **sim.search_start(corner.name))
print(f"setting: band {setting.band}, VTUNE {setting.vtune:.4f} V, {setting.frequency / 1e9:.5f} GHz")

# one maximum step and start time for every supply, each run from its own DC state
start = sim.EN_EDGE + SETTLED
stop = start + CYCLES / TARGET
supplies = np.linspace(vdd_min, vdd_max, SUPPLIES)
jobs = []
for index, vdd in enumerate(supplies):
    name = f"push_{index}"
    params = {"vdd": vdd, "ten": sim.EN_EDGE, **sim.band_bits(setting.band), "vtune": setting.vtune, "sig": 0}
    path = sim.write_deck(
        corner.folder / f"{name}.sp", f"nesqo pushing at VDD {vdd:.4f} V",
        corner.includes(), params, ["vvt vt_drv 0 {vtune}"],
        ["save v(ip) v(in)", tran.format(sim.number(stop))]
        + sim.wrdata(f"{name}.txt", ["v(ip)", "v(in)"]))
    jobs.append(sim.Job([path], (f"{name}.txt",)))

sim.run_all(jobs)

# every run settled before the common window
frequencies = []
for index, vdd in enumerate(supplies):
    data = wave.read(corner.folder / f"push_{index}.txt")
    lo = data["v(ip)"] - data["v(in)"]
    settled = measure.settle_time(data["time"], lo, sim.EN_EDGE, stop)
    if settled + measure.SETTLE_SPAN > start:
        raise MeasurementError(f"push: VDD {vdd:.4f} V settles at {settled * 1e9:.1f} ns, after the window's "
                               f"start at {start * 1e9:.1f} ns less the {measure.SETTLE_SPAN * 1e9:g} ns test")
    frequency = measure.frequency(data["time"], lo, start, stop)
    frequencies.append(frequency)
    print(f"VDD {vdd:.4f} V: settled {(settled - sim.EN_EDGE) * 1e9:.1f} ns after EN, {frequency / 1e9:.6f} GHz")

print(f"band = {setting.band}")
print(f"vtune_v = {setting.vtune:.4f}")
print(f"mhz_per_v = {measure.pushing_mhz_per_v(supplies, frequencies):.3f}")
