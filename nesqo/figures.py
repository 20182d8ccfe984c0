# ----------------------------------------------------------------------
# figures.py  LO steering and band coverage figures
# ----------------------------------------------------------------------
import numpy as np

from nesqo import MeasurementError


def steer_pct(lo, drop_plus, drop_minus):
    """Share of a mixer pair's tail current that one side carries at the LO extremes, in %.

    lo is the differential LO at the pair's gates, and the drops are those across the pair's two
    equal loads (plus is the side whose gate is LOP). Shares are read within 10 % of each LO
    extreme, where the slope is zero and gate-drain feedthrough does not disturb the drops. The
    figure is the smaller of the two sides' shares, so a pair that only steers one way is caught.
    """
    lo = np.asarray(lo, dtype=float)
    plus = np.asarray(drop_plus, dtype=float)
    minus = np.asarray(drop_minus, dtype=float)
    if not (lo.shape == plus.shape == minus.shape) or lo.size < 2:
        raise MeasurementError("steer_pct needs the LO and two load drops of equal length")
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise MeasurementError("steer_pct: an input is not finite")
    if lo.max() <= 0 or lo.min() >= 0:
        raise MeasurementError("steer_pct: the LO does not swing both ways")
    total = plus + minus
    if np.any(total <= 0):
        raise MeasurementError("steer_pct: the pair carries no tail current")
    share = plus / total
    top = lo >= 0.9 * lo.max()
    bottom = lo <= 0.9 * lo.min()
    return 100.0 * min(share[top].mean(), (1.0 - share[bottom]).mean())


def band_ranges(sweeps):
    """(lowest, highest) frequency of each band from {band: [(vtune, f_hz), ...]}."""
    if not sweeps:
        raise MeasurementError("no band was swept")
    ranges = {}
    for band, points in sweeps.items():
        if len(points) < 2:
            raise MeasurementError(f"band {band} has fewer than two tuning points")
        freqs = [f for _, f in points]
        if not all(np.isfinite(freqs)):
            raise MeasurementError(f"band {band} has a frequency that is not finite")
        ranges[band] = (min(freqs), max(freqs))
    return ranges


def monotonic(sweeps):
    """True when frequency moves one way with VTUNE in every band, and the same way in all."""
    signs = set()
    for band, points in sweeps.items():
        ordered = sorted(points)
        steps = np.diff([f for _, f in ordered])
        if np.any(steps == 0):
            return False
        band_signs = set(np.sign(steps))
        if len(band_signs) != 1:
            return False
        signs |= band_signs
    return len(signs) == 1


def overlap_mhz(sweeps, low_hz, high_hz):
    """Smallest overlap of bands adjacent in frequency, where their junction falls in [low, high].

    A negative figure is a gap. Bands are ordered by their centre frequency, and a pair counts
    when the upper band starts below high_hz and the lower band ends above low_hz.
    """
    ranges = sorted(band_ranges(sweeps).values(), key=lambda r: r[0] + r[1])
    if len(ranges) < 2:
        raise MeasurementError("overlap needs at least two bands")
    overlaps = []
    for lower, upper in zip(ranges, ranges[1:]):
        if upper[0] <= high_hz and lower[1] >= low_hz:
            overlaps.append(lower[1] - upper[0])
    if not overlaps:
        raise MeasurementError("no pair of adjacent bands meets inside the range")
    return min(overlaps) / 1e6


def fm_phasors_hz(t, v, modulation_hz, start, stop):
    """Complex frequency deviation in Hz at each modulation frequency, from cycle-by-cycle frequency.

    Each rising zero crossing in [start, stop] gives one cycle's frequency at the cycle's midpoint,
    and a line plus a sine and cosine at every modulation frequency are fitted to them together
    by least squares. The line takes up a slow drift, which over one modulation period would
    otherwise leak into the sine. A phasor X stands for Re(X exp(j 2 pi f t)), so a deviation of d sin(2 pi f t)
    reads -j d. The window must hold at least one period of the lowest modulation frequency.
    """
    from nesqo import measure

    modulation_hz = np.atleast_1d(np.asarray(modulation_hz, dtype=float))
    if modulation_hz.size == 0 or (modulation_hz <= 0).any():
        raise MeasurementError("fm_phasors_hz: modulation frequencies must be positive")
    if stop - start < (1 - 1e-9) / modulation_hz.min():
        raise MeasurementError("fm_phasors_hz: the window is shorter than one modulation period")
    times = measure.crossings(t, v)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 20:
        raise MeasurementError(f"fm_phasors_hz: only {times.size} crossings in the window")
    middle = 0.5 * (times[1:] + times[:-1])
    frequency = 1.0 / np.diff(times)
    columns = [np.ones_like(middle), (middle - middle.mean()) / (stop - start)]
    for f in modulation_hz:
        phase = 2 * np.pi * f * middle
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), frequency, rcond=None)
    return solution[2::2] - 1j * solution[3::2]


def fm_deviation_hz(t, v, modulation_hz, start, stop):
    """Peak frequency deviation at modulation_hz, from cycle-by-cycle frequency in [start, stop]."""
    return float(abs(fm_phasors_hz(t, v, [modulation_hz], start, stop)[0]))


def spur_dbc(deviation_hz, modulation_hz):
    """Level of each first FM sideband for a small peak deviation, in dBc."""
    if deviation_hz <= 0 or modulation_hz <= 0:
        raise MeasurementError("spur_dbc needs a positive deviation and modulation frequency")
    return 20 * np.log10(deviation_hz / (2 * modulation_hz))


def kvco_min_mhz_per_v(sweeps):
    """Smallest -df/dVTUNE in MHz/V between neighbouring VTUNE points of any band.

    f falls as VTUNE rises, so the figure is positive when every band is monotonic and
    negative where a band folds back.
    """
    ranges = band_ranges(sweeps)
    slopes = []
    for band in ranges:
        ordered = sorted(sweeps[band])
        vtune = np.array([v for v, _ in ordered], dtype=float)
        freq = np.array([f for _, f in ordered], dtype=float)
        if (np.diff(vtune) <= 0).any():
            raise MeasurementError(f"band {band} repeats a VTUNE point")
        slopes.append((-np.diff(freq) / np.diff(vtune)).min())
    return float(min(slopes)) / 1e6
