# ----------------------------------------------------------------------
# tune.py  frequency against VTUNE in every band, one run
# ----------------------------------------------------------------------
from nesqo import figures, measure, sim, wave

LEVELS = (0.2, 0.4, 0.8, 1.2, 1.6)
EN_EDGE = 1e-9
FIRST_HOLD = 60e-9
HOLD = 27e-9
EDGE = 200e-12
WINDOW = 2.5e-9
RANGE_LOW, RANGE_HIGH = 2.36e9, 2.52e9

corner = sim.Corner.from_env()
vdd = corner.vdd

# serpentine hold sequence
# Even bands climb VTUNE and odd bands come back down, so a band change
# never coincides with a VTUNE step.
holds = []
start = EN_EDGE
for band in range(sim.BANDS):
    for vtune in (LEVELS if band % 2 == 0 else LEVELS[::-1]):
        length = HOLD if holds else FIRST_HOLD
        holds.append((band, float(vtune), start, start + length))
        start += length
stop = start

# pin waveforms
vtune_points = [(0.0, holds[0][1])]
bit_points = {bit: [(0.0, vdd * ((holds[0][0] >> bit) & 1))] for bit in range(3)}
for (band, vtune, first, _), (previous_band, previous_vtune, _, _) in zip(holds[1:], holds):
    if vtune != previous_vtune:
        vtune_points += [(first, previous_vtune), (first + EDGE, vtune)]
    for bit in range(3):
        old, new = (previous_band >> bit) & 1, (band >> bit) & 1
        if old != new:
            bit_points[bit] += [(first, vdd * old), (first + EDGE, vdd * new)]
vtune_points.append((stop, holds[-1][1]))
for bit in range(3):
    bit_points[bit].append((stop, bit_points[bit][-1][1]))

params = {"ten": EN_EDGE, **sim.band_bits(holds[0][0]), "vtune": holds[0][1], "sig": 0}
lines = ["vvt vt_drv 0 " + sim.pwl(vtune_points)]
control = [f"alter @vb{bit}[pwl] = [ " + " ".join(f"{sim.number(t)} {sim.number(v)}" for t, v in points) + " ]"
           for bit, points in bit_points.items()]
control += ["save v(ip) v(in)", f"tran 2p {sim.number(stop)} 0 4p"] + sim.wrdata("tune.txt", ["v(ip)", "v(in)"])
deck = sim.write_deck(corner.folder / "tune.sp", "nesqo tune: eight bands, VTUNE held at five levels",
                      corner.includes(), params, lines, control)
sim.run(deck, ("tune.txt",))

# settled frequency of each hold
data = wave.read(corner.folder / "tune.txt")
t = data["time"]
lo = data["v(ip)"] - data["v(in)"]
sweeps = {band: [] for band in range(sim.BANDS)}
settle = []
for band, vtune, first, last in holds:
    settled, window_start, window_stop = measure.settled_window(t, lo, first, last, WINDOW)
    sweeps[band].append((vtune, measure.frequency(t, lo, window_start, window_stop)))
    settle.append(settled - first)

for band, points in sweeps.items():
    print(f"band {band}: " + " ".join(f"{v:.1f}V {f / 1e9:.4f}" for v, f in sorted(points)))

ranges = figures.band_ranges(sweeps)
f_low = min(low for low, _ in ranges.values())
f_high = max(high for _, high in ranges.values())
print(f"settle_first_ns = {settle[0] * 1e9:.2f}")
print(f"settle_max_ns = {max(settle[1:]) * 1e9:.2f}")
print(f"f_low_ghz = {f_low / 1e9:.5f}")
print(f"f_high_ghz = {f_high / 1e9:.5f}")
print(f"low_margin_pct = {100 * (RANGE_LOW / f_low - 1):.2f}")
print(f"high_margin_pct = {100 * (f_high / RANGE_HIGH - 1):.2f}")
print(f"overlap_mhz = {figures.overlap_mhz(sweeps, RANGE_LOW, RANGE_HIGH):.2f}")
print(f"kvco_min_mhz_per_v = {figures.kvco_min_mhz_per_v(sweeps):.2f}")
print(f"monotonic = {int(figures.monotonic(sweeps))}")
