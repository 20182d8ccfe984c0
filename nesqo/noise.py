# ----------------------------------------------------------------------
# noise.py  ISF and phase-noise estimate
# ----------------------------------------------------------------------
"""Phase-noise estimate from the impulse sensitivity function (ISF).

Charge is injected into one tank node at equally spaced phases of a stored
steady state, the lasting phase shift of each run gives the ISF, and
Hajimiri and Lee's linear time-variant model turns the ISF and the device
noise densities from .noise into an estimate of L(offset).
"""

import math

import numpy as np

from nesqo import MeasurementError

MIN_LATE = 5


def _vector(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{what}: need a 1-D list of numbers, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise MeasurementError(f"{what}: not finite")
    return values


def phase_shift(ref_crossings, pert_crossings, period):
    """Estimate of the lasting phase shift in radians, an advance being positive.

    Uses the later half of the reference crossings, after the amplitude
    disturbance has died away. Each is matched with the nearest crossing of
    the perturbed run, and 2*pi*(t_ref - t_pert)/period is averaged.
    """
    ref = _vector(ref_crossings, "phase_shift (reference crossings)")
    pert = _vector(pert_crossings, "phase_shift (perturbed crossings)")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"phase_shift: period must be positive, got {period!r}")
    if (np.diff(ref) <= 0).any() or (np.diff(pert) <= 0).any():
        raise MeasurementError("phase_shift: crossing times must increase")

    late = ref[ref.size // 2:]
    if late.size < MIN_LATE:
        raise MeasurementError(f"phase_shift: {ref.size} reference crossings, need {2 * MIN_LATE}")
    if pert.size < 2 or late[0] < pert[0] - period / 2 or late[-1] > pert[-1] + period / 2:
        raise MeasurementError("phase_shift: perturbed run does not cover the late reference crossings")

    # nearest perturbed crossing
    j = np.clip(np.searchsorted(pert, late), 1, pert.size - 1)
    before = pert[j - 1]
    after = pert[j]
    nearest = np.where(late - before <= after - late, before, after)
    delta = late - nearest

    # More than a quarter period means the charge is far too large for a
    # linear ISF, or the two runs are not at one frequency.
    if np.abs(delta).max() > period / 4:
        raise MeasurementError(
            f"phase_shift: crossings move by up to {np.abs(delta).max():g} s, over a quarter period")
    return float(np.mean(2 * np.pi * delta / period))


def isf(shifts_rad, charge_c):
    """ISF samples in rad/C: the phase shifts divided by the injected charge."""
    shifts = _vector(shifts_rad, "isf (shifts)")
    if shifts.size < 2:
        raise MeasurementError("isf: need the shifts of at least two phases")
    if not (math.isfinite(charge_c) and charge_c != 0):
        raise MeasurementError(f"isf: injected charge must be finite and non-zero, got {charge_c!r}")
    return shifts / charge_c


def phase_noise_dbc(offsets_hz, sources):
    """Estimate of L(offset) in dBc/Hz at each offset.

    Each source holds "gamma" (rad/C over equally spaced phases of one
    cycle), "white" (single-sided current density at the carrier, A^2/Hz)
    and "low" (single-sided density at each offset, A^2/Hz). The varying part
    of the ISF converts "white" and its mean converts "low":

        L = 10 log10( sum[(rms^2 - mean^2) white + mean^2 low] / (2 (2 pi df)^2) )
    """
    offsets = _vector(offsets_hz, "phase_noise_dbc (offsets)")
    if (offsets <= 0).any():
        raise MeasurementError("phase_noise_dbc: offsets must be positive")
    if not sources:
        raise MeasurementError("phase_noise_dbc: no noise sources")

    total = np.zeros_like(offsets)
    for number, source in enumerate(sources):
        what = f"phase_noise_dbc (source {number})"
        missing = {"gamma", "white", "low"} - set(source)
        if missing:
            raise MeasurementError(f"{what}: missing {', '.join(sorted(missing))}")
        gamma = _vector(source["gamma"], f"{what} gamma")
        if gamma.size < 2:
            raise MeasurementError(f"{what}: gamma needs at least two phases")
        white = float(source["white"])
        low = _vector(source["low"], f"{what} low")
        if low.shape != offsets.shape:
            raise MeasurementError(f"{what}: {low.size} low-frequency densities for {offsets.size} offsets")
        if not math.isfinite(white) or white < 0 or (low < 0).any():
            raise MeasurementError(f"{what}: noise densities must be finite and not negative")

        mean = gamma.mean()
        varying = np.mean((gamma - mean) ** 2)
        total += varying * white + mean ** 2 * low

    if (total <= 0).any():
        raise MeasurementError("phase_noise_dbc: the sources give no noise")
    return 10 * np.log10(total / (2 * (2 * np.pi * offsets) ** 2))


def equivalent_isf(gammas, low, harmonic):
    """ISF samples of one noise current that reaches several nodes.

    gammas holds the ISF of each node (rows) on one grid of equally spaced
    phases. low is the complex share of the noise current that enters each
    node near the offset frequency, and harmonic holds the shares near 1, 2,
    ... times the carrier (rows), the last row serving every higher
    harmonic. A share that lags turns the node's ISF like a delay.

    The result has a mean of magnitude |sum(low * mean(gammas))| and,
    harmonic by harmonic, the power of sum(c * conj(share)) over the nodes,
    c being the node's Fourier coefficient, so phase_noise_dbc treats the
    current as one source. Shares of +1 at node a and -1 at node b give
    gammas[a] - gammas[b].
    """
    gammas = np.asarray(gammas, dtype=float)
    if gammas.ndim != 2 or gammas.shape[1] < 2 or not np.isfinite(gammas).all():
        raise MeasurementError(f"equivalent_isf: need finite ISF rows of at least two phases, got shape {gammas.shape}")
    nodes, phases = gammas.shape
    low = np.asarray(low, dtype=complex)
    harmonic = np.atleast_2d(np.asarray(harmonic, dtype=complex))
    if low.shape != (nodes,) or harmonic.ndim != 2 or harmonic.shape[1] != nodes or harmonic.shape[0] < 1:
        raise MeasurementError(
            f"equivalent_isf: shares of shape {low.shape} and {harmonic.shape} for {nodes} nodes")
    if not (np.isfinite(low).all() and np.isfinite(harmonic).all()):
        raise MeasurementError("equivalent_isf: shares not finite")

    coefficients = np.fft.rfft(gammas, axis=1) / phases
    combined = np.empty(coefficients.shape[1], dtype=complex)
    mean = np.sum(low * coefficients[:, 0])
    combined[0] = abs(mean) * (-1 if mean.real < 0 else 1)
    for m in range(1, combined.size):
        share = harmonic[min(m, harmonic.shape[0]) - 1]
        combined[m] = np.sum(coefficients[:, m] * np.conj(share))
    if phases % 2 == 0:
        # the Nyquist term of a real signal is real: keep its power
        combined[-1] = abs(combined[-1])
    return np.fft.irfft(combined * phases, n=phases)
