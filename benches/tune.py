# ----------------------------------------------------------------------
# tune.py  frequency against VTUNE in every band
# ----------------------------------------------------------------------
from nesqo import figures, sim

# The low end holds two levels, because that is where the C-V folds.
LEVELS = (0.2, 0.4, 1.6)
RANGE_LOW, RANGE_HIGH = 2.36e9, 2.52e9

corner = sim.Corner.from_env()

# Each point is its own run from the DC state at its VTUNE. A staircase in
# one run was tried and dropped: after a VTUNE step the coupling midpoint
# re-biases through 20 kOhm and the amplitude creeps for 30 ns or more.
points = [(band, vtune) for band in range(sim.BANDS) for vtune in LEVELS]
results = sim.oscillator_frequencies(corner, corner.folder / "points", points, quadrature=True)
sweeps = {band: [] for band in range(sim.BANDS)}
for (band, vtune), (frequency, _) in zip(points, results):
    sweeps[band].append((vtune, frequency))

for band, values in sweeps.items():
    print(f"band {band}: " + " ".join(f"{v:.1f}V {f / 1e9:.4f}" for v, f in values))

# nominal Q lead of every point inside the range, so that the worst setting shows
inside = [(lead, band, vtune) for (band, vtune), (frequency, lead) in zip(points, results)
          if RANGE_LOW <= frequency <= RANGE_HIGH]
for lead, band, vtune in sorted(inside, key=lambda item: item[1:]):
    print(f"in range: band {band}, VTUNE {vtune:.1f} V, Q leads by {lead:.2f} deg")
if inside:
    lead, band, vtune = max(inside, key=lambda item: abs(item[0] - 90.0))
    print(f"in range, farthest from 90 deg: band {band}, VTUNE {vtune:.1f} V, {lead:.2f} deg")

ranges = figures.band_ranges(sweeps)
f_low = min(low for low, _ in ranges.values())
f_high = max(high for _, high in ranges.values())
print(f"f_low_ghz = {f_low / 1e9:.5f}")
print(f"f_high_ghz = {f_high / 1e9:.5f}")
print(f"low_margin_pct = {100 * (RANGE_LOW / f_low - 1):.2f}")
print(f"high_margin_pct = {100 * (f_high / RANGE_HIGH - 1):.2f}")
print(f"overlap_mhz = {figures.overlap_mhz(sweeps, RANGE_LOW, RANGE_HIGH):.2f}")
print(f"kvco_min_mhz_per_v = {figures.kvco_min_mhz_per_v(sweeps):.2f}")
print(f"monotonic = {int(figures.monotonic(sweeps))}")
