# ----------------------------------------------------------------------
# model.py  fit of the real-number model to transistor runs
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from nesqo import MeasurementError

BITS = 3

# order of the parameter file, as nesqo_model.sv reads it
SCALARS = ("band_fit", "vdd0", "ks_mhz_per_v", "kd_mhz_per_v", "fc_mhz", "q_lead_deg", "t90_ns", "lo_vpp",
           "l1m_dbc")


# ----------------------------------------------------------------------
# tuning
# ----------------------------------------------------------------------

def inverse_square(frequency_hz):
    """1/f^2 in 1/GHz^2, which the band bank's capacitance adds to."""
    f = np.asarray(frequency_hz, dtype=float)
    if not (np.isfinite(f).all() and (f > 0).all()):
        raise MeasurementError(f"inverse_square: frequency must be positive, got {frequency_hz!r}")
    return 1.0 / (f / 1e9) ** 2


def bit_steps(band, frequency_hz, flipped_hz):
    """1/f^2 step in 1/GHz^2 of each closed band bit.

    frequency_hz is the run at `band`; flipped_hz[k] is the run at the same VTUNE and supply
    with bit k of the band code inverted.
    """
    if sorted(flipped_hz) != list(range(BITS)):
        raise MeasurementError(f"bit_steps: need a run with each of bits 0..{BITS - 1} inverted, got {sorted(flipped_hz)}")
    base = float(inverse_square(frequency_hz))
    steps = []
    for bit in range(BITS):
        other = float(inverse_square(flipped_hz[bit]))
        closed = (band >> bit) & 1
        steps.append(base - other if closed else other - base)
    if any(step <= 0 for step in steps):
        raise MeasurementError(f"bit_steps: a closed bit must lower f, got steps {steps}")
    return steps


# ----------------------------------------------------------------------
# pushing
# ----------------------------------------------------------------------

def highpass(kd, fc, frequency_hz):
    """First-order high-pass kd * jx / (1 + jx), x = f/fc."""
    x = 1j * np.asarray(frequency_hz, dtype=float) / fc
    return kd * x / (1 + x)


def fit_highpass(ks, frequency_hz, response):
    """Kd and corner fc of H(f) = Ks + Kd jx/(1 + jx) from complex responses at two or more frequencies.

    response holds df/dVDD in Hz/V as phasors. fc is searched over 0.1 MHz to 10 GHz on a fine
    logarithmic grid and Kd is the least-squares gain at each fc; the pair with the smallest
    residual wins.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency_hz.size < 2 or frequency_hz.shape != response.shape:
        raise MeasurementError("fit_highpass: need responses at two or more frequencies")
    if not (np.isfinite(response).all() and math.isfinite(ks)):
        raise MeasurementError("fit_highpass: response or Ks is not finite")
    target = response - ks
    best = None
    for fc in np.logspace(5, 10, 2001):
        shape = highpass(1.0, fc, frequency_hz)
        kd = float(np.real(np.vdot(shape, target)) / np.vdot(shape, shape).real)
        residual = float(np.sum(np.abs(target - kd * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, kd, float(fc))
    return best[1], best[2]


def response(ks, kd, fc, frequency_hz):
    """Model's df/dVDD in Hz/V at frequency_hz."""
    return ks + highpass(kd, fc, frequency_hz)


def slope(vdd, frequency_hz):
    """Least-squares df/dVDD in Hz/V."""
    vdd = np.asarray(vdd, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if vdd.size < 2 or vdd.shape != frequency_hz.shape or np.ptp(vdd) == 0:
        raise MeasurementError("slope: need two or more distinct supplies with a frequency each")
    return float(np.polyfit(vdd, frequency_hz, 1)[0])


# ----------------------------------------------------------------------
# sideband from a phase record
# ----------------------------------------------------------------------

def phase_sideband_dbc(t, phase_cycles, modulation_hz, start, stop):
    """First FM sideband in dBc from the phase's component at modulation_hz.

    A line plus a sine and cosine at modulation_hz are fitted to the phase in [start, stop];
    a peak phase deviation of beta radians puts each first sideband at beta/2.
    """
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase_cycles, dtype=float)
    if t.ndim != 1 or t.shape != phase.shape or not np.isfinite(phase).all():
        raise MeasurementError("phase_sideband_dbc: time and phase must be finite traces of one length")
    inside = (t >= start) & (t <= stop)
    if stop - start < (1 - 1e-9) / modulation_hz or inside.sum() < 20:
        raise MeasurementError("phase_sideband_dbc: the window holds less than one modulation period")
    t, phase = t[inside], phase[inside]
    angle = 2 * np.pi * modulation_hz * t
    basis = np.column_stack([np.ones_like(t), t - t[0], np.cos(angle), np.sin(angle)])
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    beta = 2 * np.pi * math.hypot(cosine, sine)
    if beta <= 0:
        raise MeasurementError("phase_sideband_dbc: no phase deviation at the modulation frequency")
    return 20 * math.log10(beta / 2)


# ----------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------

def write_params(path, scalars, vtune, frequency_hz, bits):
    """Parameter file of one corner: lines of name, index and value."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasurementError(f"write_params: no {', '.join(missing)}")
    if len(vtune) != len(frequency_hz) or len(vtune) < 2 or len(bits) != BITS:
        raise MeasurementError("write_params: the table needs two or more points and one step per bit")
    if any(b <= a for a, b in zip(vtune, vtune[1:])):
        raise MeasurementError("write_params: VTUNE points must rise")
    lines = [f"{name} 0 {scalars[name]:.9g}" for name in SCALARS]
    lines += [f"vtune {k} {v:.6g}" for k, v in enumerate(vtune)]
    lines += [f"f_ghz {k} {f / 1e9:.9f}" for k, f in enumerate(frequency_hz)]
    lines += [f"bit_u {k} {step:.9g}" for k, step in enumerate(bits)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_static(path, expected):
    """Model frequencies of the static points, in the order of expected (band, vtune, vdd)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        rows.append((int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])))
    if len(rows) != len(expected):
        raise MeasurementError(f"{path}: {len(rows)} points for {len(expected)} asked")
    for (band, vtune, vdd, _), want in zip(rows, expected):
        if (band, round(vtune, 4), round(vdd, 4)) != (want[0], round(want[1], 4), round(want[2], 4)):
            raise MeasurementError(f"{path}: point {(band, vtune, vdd)} where {want} was asked")
    return [row[3] for row in rows]
