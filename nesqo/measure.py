# ----------------------------------------------------------------------
# measure.py  waveform measurements for the oscillator benches
# ----------------------------------------------------------------------
import math

import numpy as np

from nesqo import MeasurementError

MIN_CYCLES = 5
SETTLE_SPAN = 10e-9
SETTLE_TOLERANCE = 0.005


# ----------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------

def _trace(t, v, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{what}: time and signal must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError(f"{what}: fewer than two samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasurementError(f"{what}: time or signal is not finite")
    if (np.diff(t) <= 0).any():
        raise MeasurementError(f"{what}: time does not increase")
    return t, v


def _window(t, start, stop, what):
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasurementError(f"{what}: bad window [{start:g}, {stop:g}] s")
    slack = 1e-6 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"{what}: window [{start:g}, {stop:g}] s is outside the data [{t[0]:g}, {t[-1]:g}] s")


def _period(period, what):
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"{what}: period must be positive, got {period!r}")


def _rising_inside(times, start, stop, what):
    times = times[(times >= start) & (times <= stop)]
    if times.size < MIN_CYCLES + 1:
        raise MeasurementError(
            f"{what}: {max(times.size - 1, 0)} whole cycles in [{start:g}, {stop:g}] s, need {MIN_CYCLES}")

    # A glitch near zero adds a crossing and a lost swing drops one. Either
    # would bias the count, so an irregular train is refused outright.
    intervals = np.diff(times)
    typical = np.median(intervals)
    if intervals.min() < 0.5 * typical or intervals.max() > 1.5 * typical:
        raise MeasurementError(
            f"{what}: irregular crossings in [{start:g}, {stop:g}] s "
            f"(intervals {intervals.min():g} to {intervals.max():g} s)")
    return times


# ----------------------------------------------------------------------
# crossings and frequency
# ----------------------------------------------------------------------

def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _trace(t, v, "crossings")
    d = v - level
    above = d >= 0
    if rising:
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    return t[k] + (t[k + 1] - t[k]) * d[k] / (d[k] - d[k + 1])


def frequency(t, v, start, stop):
    """Frequency in Hz over the whole cycles between rising zero crossings in [start, stop]."""
    t, v = _trace(t, v, "frequency")
    _window(t, start, stop, "frequency")
    times = _rising_inside(crossings(t, v), start, stop, "frequency")
    return (times.size - 1) / (times[-1] - times[0])


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak swing in V of the samples in [start, stop]."""
    t, v = _trace(t, v, "peak_to_peak")
    _window(t, start, stop, "peak_to_peak")
    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"peak_to_peak: fewer than two samples in [{start:g}, {stop:g}] s")
    return float(inside.max() - inside.min())


# ----------------------------------------------------------------------
# envelope and start-up
# ----------------------------------------------------------------------

def _amplitudes(t, v, first, count, period, what):
    edges = first + period * np.arange(count + 1)
    index = np.searchsorted(t, edges)
    samples = np.diff(index)
    if samples.min() < 4:
        k = int(np.argmin(samples))
        raise MeasurementError(
            f"{what}: window at {edges[k]:g} s holds {samples[k]} samples, need 4 per period")
    covered = v[:index[-1]]
    high = np.maximum.reduceat(covered, index[:-1])
    low = np.minimum.reduceat(covered, index[:-1])
    return edges, 0.5 * (high - low)


def envelope(t, v, period):
    """Half peak-to-peak in consecutive windows one period long, from the first sample.

    Returns the window centres and the amplitudes.
    """
    t, v = _trace(t, v, "envelope")
    _period(period, "envelope")
    count = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError(f"envelope: data span {t[-1] - t[0]:g} s is shorter than one period")
    edges, amplitude = _amplitudes(t, v, t[0], count, period, "envelope")
    return edges[:-1] + 0.5 * period, amplitude


def t90(t, v, period, start, final_start, final_stop):
    """Time from start after which the envelope stays at or above 90 % of its final value.

    The final value is the mean envelope of the windows inside
    [final_start, final_stop]; windows are one period long from start.
    """
    t, v = _trace(t, v, "t90")
    _period(period, "t90")
    _window(t, start, final_stop, "t90")
    if not start <= final_start < final_stop:
        raise MeasurementError(f"t90: final window [{final_start:g}, {final_stop:g}] s must lie after start {start:g} s")

    count = int(math.floor((final_stop - start) / period * (1 + 1e-9)))
    if count < 2:
        raise MeasurementError(f"t90: fewer than two periods between {start:g} and {final_stop:g} s")
    edges, amplitude = _amplitudes(t, v, start, count, period, "t90")
    centre = edges[:-1] + 0.5 * period

    # final amplitude
    slack = 1e-6 * period
    final = (edges[:-1] >= final_start - slack) & (edges[1:] <= final_stop + slack)
    if final.sum() < MIN_CYCLES:
        raise MeasurementError(
            f"t90: {final.sum()} whole periods in [{final_start:g}, {final_stop:g}] s, need {MIN_CYCLES}")
    threshold = 0.9 * amplitude[final].mean()
    if threshold <= 0:
        raise MeasurementError("t90: no swing in the final window")

    # last window below threshold
    below = np.flatnonzero(amplitude < threshold)
    if below.size == 0:
        raise MeasurementError(f"t90: envelope already at 90 % in the first period after {start:g} s")
    k = below[-1]
    if k == amplitude.size - 1:
        raise MeasurementError(f"t90: envelope never settles at 90 % before {final_stop:g} s")
    fraction = (threshold - amplitude[k]) / (amplitude[k + 1] - amplitude[k])
    return float(centre[k] + fraction * period - start)


def cycles(t, v, start, stop):
    """Per-cycle frequency and half peak-to-peak swing between rising crossings in [start, stop].

    Returns the cycle midpoints, frequencies in Hz and amplitudes in V.
    """
    t, v = _trace(t, v, "cycles")
    _window(t, start, stop, "cycles")
    times = crossings(t, v)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 2:
        raise MeasurementError(f"cycles: no whole cycle in [{start:g}, {stop:g}] s")
    # noise before start-up can cross twice between two samples
    index = np.searchsorted(t, times)
    keep = np.concatenate(([True], np.diff(index) > 0))
    times, index = times[keep], index[keep]
    if times.size < 2:
        raise MeasurementError(f"cycles: no whole cycle in [{start:g}, {stop:g}] s")
    covered = v[index[0]:index[-1]]
    high = np.maximum.reduceat(covered, index[:-1] - index[0])
    low = np.minimum.reduceat(covered, index[:-1] - index[0])
    return 0.5 * (times[1:] + times[:-1]), 1.0 / np.diff(times), 0.5 * (high - low)


def settle_time(t, v, start, stop, span=SETTLE_SPAN, tolerance=SETTLE_TOLERANCE):
    """Earliest time from start after which amplitude and frequency stay within tolerance for span.

    Both the per-cycle amplitude and the per-cycle frequency must keep their
    largest to smallest ratio within 1 + tolerance over [ts, ts + span]. The
    settled window must end by stop, or the run has not settled.
    """
    if not span > 0 or not tolerance > 0:
        raise MeasurementError(f"settle_time: span and tolerance must be positive, got {span!r} and {tolerance!r}")
    middle, frequency, amplitude = cycles(t, v, start, stop)
    if amplitude.min() <= 0:
        raise MeasurementError(f"settle_time: no swing in [{start:g}, {stop:g}] s")
    for k, first in enumerate(middle):
        last = first + span
        if last > stop:
            break
        inside = slice(k, np.searchsorted(middle, last, side="right"))
        if inside.stop - inside.start < MIN_CYCLES:
            continue
        steady = (frequency[inside].max() <= (1 + tolerance) * frequency[inside].min()
                  and amplitude[inside].max() <= (1 + tolerance) * amplitude[inside].min())
        if steady:
            return float(first)
    raise MeasurementError(
        f"settle_time: amplitude or frequency moves by more than {100 * tolerance:g} % over every "
        f"{span * 1e9:g} ns in [{start:g}, {stop:g}] s")


def settled_window(t, v, start, stop, length, span=SETTLE_SPAN, tolerance=SETTLE_TOLERANCE):
    """Window of the given length that starts where the settle test ends.

    Returns (settle time, window start, window stop); the window must fit before stop.
    """
    settled = settle_time(t, v, start, stop, span, tolerance)
    first = settled + span
    if first + length > stop + 1e-6 * (stop - start):
        raise MeasurementError(
            f"settled_window: settled at {settled:g} s, so a {length * 1e9:g} ns window after the "
            f"{span * 1e9:g} ns test ends past {stop:g} s")
    return settled, first, first + length


# ----------------------------------------------------------------------
# quadrature phase
# ----------------------------------------------------------------------

def q_lead_deg(t, vi, vq, start, stop):
    """Degrees by which Q leads I, in (-180, 180].

    Each rising crossing of I in [start, stop] is compared with the nearest
    rising crossing of Q over the local period of I, and the results are
    averaged as angles.
    """
    t, vi = _trace(t, vi, "q_lead_deg (I)")
    t, vq = _trace(t, vq, "q_lead_deg (Q)")
    _window(t, start, stop, "q_lead_deg")
    ti = _rising_inside(crossings(t, vi), start, stop, "q_lead_deg (I)")
    tq_all = crossings(t, vq)
    tq = _rising_inside(tq_all, start, stop, "q_lead_deg (Q)")
    if abs(tq.size - ti.size) > 1:
        raise MeasurementError(
            f"q_lead_deg: {ti.size} rising crossings of I but {tq.size} of Q in [{start:g}, {stop:g}] s")

    # nearest Q crossing
    reference = ti[:-1]
    local = np.diff(ti)
    j = np.clip(np.searchsorted(tq_all, reference), 1, tq_all.size - 1)
    before = tq_all[j - 1]
    after = tq_all[j]
    nearest = np.where(reference - before <= after - reference, before, after)
    angle = 2 * np.pi * (reference - nearest) / local

    # circular mean
    c = np.cos(angle).mean()
    s = np.sin(angle).mean()
    if math.hypot(c, s) < 0.95:
        raise MeasurementError(f"q_lead_deg: I/Q phase wanders by tens of degrees in [{start:g}, {stop:g}] s")
    lead = math.degrees(math.atan2(s, c))
    return 180.0 if lead <= -180.0 else lead


def phase_error_deg(t, vi, vq, start, stop):
    """Quadrature error |q_lead_deg - 90| in degrees."""
    return abs(q_lead_deg(t, vi, vq, start, stop) - 90.0)


# ----------------------------------------------------------------------
# pushing and worst case
# ----------------------------------------------------------------------

def pushing_mhz_per_v(vdd, freq_hz):
    """Largest |df/dVDD| in MHz/V between neighbouring supplies."""
    vdd = np.asarray(vdd, dtype=float)
    freq = np.asarray(freq_hz, dtype=float)
    if vdd.ndim != 1 or freq.shape != vdd.shape:
        raise MeasurementError(f"pushing: {vdd.size} supplies but {freq.size} frequencies")
    if vdd.size < 2:
        raise MeasurementError("pushing: need at least two supplies")
    if not (np.isfinite(vdd).all() and np.isfinite(freq).all()):
        raise MeasurementError("pushing: supply or frequency is not finite")
    order = np.argsort(vdd)
    vdd = vdd[order]
    freq = freq[order]
    if (np.diff(vdd) == 0).any():
        raise MeasurementError(f"pushing: repeated supply in {vdd.tolist()}")
    return float(np.abs(np.diff(freq) / np.diff(vdd)).max() / 1e6)


def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise MeasurementError("worst: no values")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"worst: {name} is {value}")
    name = max(values, key=values.get)
    return name, values[name]


# ----------------------------------------------------------------------
# start-up figures
# ----------------------------------------------------------------------

def startup(t, vi, vq, en_edge, stop, final=20e-9, sequence_after=100e-9):
    """Settle time and t90 from EN, the Q lead at EN + sequence_after, and the final phase error.

    Both channels must pass the settle test before the final window, the
    last `final` seconds of the run, which gives the final amplitude and the
    phase error. t90 is the later of I and Q.
    """
    final_start = stop - final
    settled = max(settle_time(t, v, en_edge, final_start) for v in (vi, vq))
    period = 1.0 / frequency(t, vi, final_start, stop)
    at = en_edge + sequence_after
    return {
        "settle_ns": (settled - en_edge) * 1e9,
        "t90_ns": max(t90(t, v, period, en_edge, final_start, stop) for v in (vi, vq)) * 1e9,
        "q_lead_deg": q_lead_deg(t, vi, vq, at - 5 * period, at + 5 * period),
        "phase_err_deg": phase_error_deg(t, vi, vq, final_start, stop),
    }


# ----------------------------------------------------------------------
# logic pins
# ----------------------------------------------------------------------

def code(t, pins, at, vdd):
    """Number read from CMOS pin voltages at one time, most significant pin first.

    A pin caught between 20 % and 80 % of vdd is refused, as it is mid-edge.
    """
    if not pins:
        raise MeasurementError("code: no pins")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"code: vdd must be positive, got {vdd!r}")
    value = 0
    for index, v in enumerate(pins):
        t, v = _trace(t, v, "code")
        if not t[0] <= at <= t[-1]:
            raise MeasurementError(f"code: {at:g} s is outside the data [{t[0]:g}, {t[-1]:g}] s")
        level = float(np.interp(at, t, v))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"code: pin {index} is at {level:.3f} V at {at:g} s, between logic levels")
        value = 2 * value + (level >= 0.8 * vdd)
    return value
