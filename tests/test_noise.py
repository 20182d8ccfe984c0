# ----------------------------------------------------------------------
# test_noise.py  known answers for the ISF and phase-noise estimate
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from nesqo import MeasurementError
from nesqo import noise

PERIOD = 1 / 2.44e9
PHASES = 2 * np.pi * np.arange(12) / 12
OFFSETS = [1e5, 1e6]
LOW = [1e-21, 2e-22]
WHITE = 4e-23


# ----------------------------------------------------------------------
# phase shift and ISF
# ----------------------------------------------------------------------

def perturbed(advance_fraction, count=40, seed=4):
    """Reference crossings, and a run that rings for the first half and then sits advanced."""
    rng = np.random.default_rng(seed)
    reference = PERIOD * np.arange(count)
    shifted = reference - advance_fraction * PERIOD
    shifted[: count // 2] += rng.uniform(-0.05, 0.05, count // 2) * PERIOD
    return reference, shifted


def test_phase_shift_advance_is_positive():
    reference, shifted = perturbed(0.01)
    assert noise.phase_shift(reference, shifted, PERIOD) == pytest.approx(2 * np.pi * 0.01, rel=1e-9)


def test_phase_shift_delay_is_negative():
    reference, shifted = perturbed(-0.003)
    assert noise.phase_shift(reference, shifted, PERIOD) == pytest.approx(-2 * np.pi * 0.003, rel=1e-9)


def test_phase_shift_too_large():
    reference, shifted = perturbed(0.3)
    with pytest.raises(MeasurementError, match="quarter period"):
        noise.phase_shift(reference, shifted, PERIOD)


def test_phase_shift_too_few_crossings():
    reference, shifted = perturbed(0.01, count=8)
    with pytest.raises(MeasurementError, match="need 10"):
        noise.phase_shift(reference, shifted, PERIOD)


def test_phase_shift_short_perturbed_run():
    reference, shifted = perturbed(0.01)
    with pytest.raises(MeasurementError, match="does not cover"):
        noise.phase_shift(reference, shifted[:30], PERIOD)


def test_isf_divides_by_charge():
    shifts = 1e-3 * np.cos(PHASES)
    np.testing.assert_allclose(noise.isf(shifts, 2e-15), 5e11 * np.cos(PHASES))
    np.testing.assert_allclose(noise.isf(shifts, -2e-15), -5e11 * np.cos(PHASES))


def test_isf_bad_input():
    with pytest.raises(MeasurementError, match="non-zero"):
        noise.isf(np.ones(12), 0.0)
    with pytest.raises(MeasurementError, match="not finite"):
        noise.isf([1e-3, np.nan], 1e-15)


# ----------------------------------------------------------------------
# phase noise
# ----------------------------------------------------------------------

def test_constant_gamma_uses_low_density():
    source = {"gamma": np.full(12, 3e11), "white": WHITE, "low": LOW}
    np.testing.assert_allclose(noise.phase_noise_dbc(OFFSETS, [source]), [-99.43, -126.42], atol=0.1)


def test_sinusoidal_gamma_uses_white_density():
    source = {"gamma": 5e11 * np.sin(PHASES), "white": WHITE, "low": LOW}
    np.testing.assert_allclose(noise.phase_noise_dbc(OFFSETS, [source]), [-111.98, -131.98], atol=0.1)


def test_sources_add():
    constant = {"gamma": np.full(12, 3e11), "white": WHITE, "low": LOW}
    varying = {"gamma": 5e11 * np.sin(PHASES), "white": WHITE, "low": LOW}
    both = {"gamma": 3e11 + 5e11 * np.sin(PHASES), "white": WHITE, "low": LOW}
    expected = [-99.20, -125.36]
    np.testing.assert_allclose(noise.phase_noise_dbc(OFFSETS, [constant, varying]), expected, atol=0.1)
    np.testing.assert_allclose(noise.phase_noise_dbc(OFFSETS, [both]), expected, atol=0.1)


def test_doubling_white_adds_3db():
    source = {"gamma": 5e11 * np.sin(PHASES), "white": WHITE, "low": LOW}
    doubled = dict(source, white=2 * WHITE)
    step = noise.phase_noise_dbc(OFFSETS, [doubled]) - noise.phase_noise_dbc(OFFSETS, [source])
    np.testing.assert_allclose(step, 10 * math.log10(2), atol=1e-9)
    assert step[0] == pytest.approx(3.01, abs=0.005)


def test_phase_noise_bad_input():
    source = {"gamma": np.full(12, 3e11), "white": WHITE, "low": LOW}
    with pytest.raises(MeasurementError, match="missing white"):
        noise.phase_noise_dbc(OFFSETS, [{"gamma": source["gamma"], "low": LOW}])
    with pytest.raises(MeasurementError, match="1 low-frequency densities for 2 offsets"):
        noise.phase_noise_dbc(OFFSETS, [dict(source, low=[1e-21])])
    with pytest.raises(MeasurementError, match="offsets must be positive"):
        noise.phase_noise_dbc([0.0, 1e6], [source])
    with pytest.raises(MeasurementError, match="no noise sources"):
        noise.phase_noise_dbc(OFFSETS, [])
    with pytest.raises(MeasurementError, match="not finite"):
        noise.phase_noise_dbc(OFFSETS, [dict(source, gamma=[1.0, np.nan])])


# ----------------------------------------------------------------------
# a source that reaches several nodes
# ----------------------------------------------------------------------

def two_nodes():
    return np.array([1e11 + 3e12 * np.cos(PHASES) + 1e12 * np.sin(2 * PHASES),
                     -2e11 + 2e12 * np.cos(PHASES - 0.5) + 4e11 * np.cos(3 * PHASES)])


def test_equivalent_isf_of_a_branch_is_the_difference():
    gammas = two_nodes()
    np.testing.assert_allclose(noise.equivalent_isf(gammas, [-1, 1], [[-1, 1]]), gammas[1] - gammas[0], atol=1)


def test_equivalent_isf_of_a_delayed_share_keeps_its_power():
    gammas = two_nodes()[:1]
    turned = noise.equivalent_isf(gammas, [0.5 * np.exp(1j)], [[0.5 * np.exp(0.7j)]])
    assert turned.mean() == pytest.approx(0.5 * gammas.mean(), rel=1e-12)
    assert turned.var() == pytest.approx(0.25 * gammas.var(), rel=1e-12)


def test_equivalent_isf_shares_in_quadrature_add_in_power():
    # Two nodes with one ISF fed 90 degrees apart see the current's power twice, not four times.
    gamma = 3e12 * np.cos(PHASES)
    gammas = np.array([gamma, gamma])
    result = noise.equivalent_isf(gammas, [1, 1], [[1, 1j]])
    assert result.var() == pytest.approx(2 * gamma.var(), rel=1e-12)
    assert noise.equivalent_isf(gammas, [1, 1], [[1, 1]]).var() == pytest.approx(4 * gamma.var(), rel=1e-12)


def test_equivalent_isf_per_harmonic_shares():
    # The second-harmonic share only scales the second harmonic.
    gamma = 2e12 * np.cos(PHASES) + 1e12 * np.cos(2 * PHASES)
    result = noise.equivalent_isf([gamma], [1], [[1], [0]])
    np.testing.assert_allclose(result, 2e12 * np.cos(PHASES), atol=1)


def test_equivalent_isf_bad_shapes():
    with pytest.raises(MeasurementError, match="shares"):
        noise.equivalent_isf(two_nodes(), [1], [[1, 1]])
    with pytest.raises(MeasurementError, match="ISF rows"):
        noise.equivalent_isf(np.ones(12), [1], [[1]])
