# ----------------------------------------------------------------------
# tune_post.py  figures of the tune bench
# ----------------------------------------------------------------------
import os

import numpy as np

from nesqo import MeasurementError, figures, measure, wave

BANDS = range(8)
STEPS = np.round(np.arange(0.2, 1.61, 0.2), 3)
WINDOW = 4e-9
TOLERANCE = 5e-3
RANGE_LOW, RANGE_HIGH = 2.36e9, 2.52e9

sweeps = {}
for band in BANDS:
    data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], f"tune_{band}.txt"))
    t = data["time"]
    lo = data["v(ip)"] - data["v(in)"]
    vtune = data["v(vtune)"]
    points = []
    for step in STEPS:
        # the end of the step, found from VTUNE itself
        held = np.flatnonzero(np.abs(vtune - step) < TOLERANCE)
        if held.size == 0 or t[held[-1]] - t[held[0]] < WINDOW:
            raise MeasurementError(f"band {band}: VTUNE does not settle at {step} V")
        start, stop = t[held[-1]] - WINDOW, t[held[-1]]
        points.append((step, measure.frequency(t, lo, start, stop)))
    sweeps[band] = points
    print(f"band {band}: " + " ".join(f"{v:.1f}V {f / 1e9:.4f}" for v, f in points))

ranges = figures.band_ranges(sweeps)
print(f"f_low_ghz = {min(low for low, _ in ranges.values()) / 1e9:.5f}")
print(f"f_high_ghz = {max(high for _, high in ranges.values()) / 1e9:.5f}")
print(f"overlap_mhz = {figures.overlap_mhz(sweeps, RANGE_LOW, RANGE_HIGH):.2f}")
print(f"monotonic = {int(figures.monotonic(sweeps))}")
