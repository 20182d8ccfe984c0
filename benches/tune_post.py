# ----------------------------------------------------------------------
# tune_post.py  figures of the tune bench
# ----------------------------------------------------------------------
import os

from nesqo import figures, measure, wave

BANDS = 8
STEPS = 8
START, STOP = 25e-9, 35e-9
RANGE_LOW, RANGE_HIGH = 2.36e9, 2.52e9

sweeps = {band: [] for band in range(BANDS)}
for point in range(BANDS * STEPS):
    band, step = divmod(point, STEPS)
    vtune = round(0.2 + 0.2 * step, 3)
    data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], f"tune_{point}"))
    frequency = measure.frequency(data["time"], data["v(ip)"] - data["v(in)"], START, STOP)
    sweeps[band].append((vtune, frequency))

for band, points in sweeps.items():
    print(f"band {band}: " + " ".join(f"{v:.1f}V {f / 1e9:.4f}" for v, f in points))

ranges = figures.band_ranges(sweeps)
print(f"f_low_ghz = {min(low for low, _ in ranges.values()) / 1e9:.5f}")
print(f"f_high_ghz = {max(high for _, high in ranges.values()) / 1e9:.5f}")
print(f"overlap_mhz = {figures.overlap_mhz(sweeps, RANGE_LOW, RANGE_HIGH):.2f}")
print(f"monotonic = {int(figures.monotonic(sweeps))}")
