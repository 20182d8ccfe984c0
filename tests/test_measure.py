# ----------------------------------------------------------------------
# test_measure.py  known answers for the waveform measurements
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from nesqo import MeasurementError
from nesqo import measure

F0 = 2.44e9
T0 = 1 / F0


def sampled(cycles, points=64, seed=1):
    """Uneven time steps around T0/points, like a transient with a maximum step."""
    rng = np.random.default_rng(seed)
    steps = T0 / points * rng.uniform(0.5, 1.5, int(cycles * points))
    return np.concatenate(([0.0], np.cumsum(steps)))


# ----------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------

def test_crossings_direction():
    t = np.linspace(0.1, 3.1, 3001)
    v = np.sin(2 * np.pi * t)
    np.testing.assert_allclose(measure.crossings(t, v), [1.0, 2.0, 3.0], atol=1e-6)
    np.testing.assert_allclose(measure.crossings(t, v, rising=False), [0.5, 1.5, 2.5], atol=1e-6)


def test_crossings_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(measure.crossings(t, v, level=0.25), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, level=0.25, rising=False), [1.75])


# ----------------------------------------------------------------------
# frequency and swing
# ----------------------------------------------------------------------

def test_frequency_clean():
    t = sampled(1000)
    v = 0.5 * np.sin(2 * np.pi * F0 * t + 1.0)
    f = measure.frequency(t, v, 20 * T0, 980 * T0)
    assert abs(f / F0 - 1) < 1e-5


def test_frequency_noisy():
    t = sampled(1000, seed=2)
    rng = np.random.default_rng(3)
    v = 0.5 * np.sin(2 * np.pi * F0 * t + 2.0) + rng.normal(0, 1e-3, t.size)
    f = measure.frequency(t, v, 20 * T0, 980 * T0)
    assert abs(f / F0 - 1) < 1e-5


def test_frequency_too_few_cycles():
    t = sampled(20)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="frequency: 4 whole cycles"):
        measure.frequency(t, v, 2.5 * T0, 7.5 * T0)


def test_frequency_glitch():
    t = sampled(40)
    v = np.sin(2 * np.pi * F0 * t)
    glitch = np.argmin(np.abs(t - 20.25 * T0))
    v[glitch] = -0.1
    with pytest.raises(MeasurementError, match="irregular"):
        measure.frequency(t, v, 2 * T0, 38 * T0)


def test_frequency_window_outside_data():
    t = sampled(40)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.frequency(t, v, 2 * T0, 60 * T0)


def test_frequency_nan():
    t = sampled(40)
    v = np.sin(2 * np.pi * F0 * t)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.frequency(t, v, 2 * T0, 38 * T0)


def test_time_goes_back():
    t = sampled(40)
    t[50], t[51] = t[51], t[50]
    with pytest.raises(MeasurementError, match="time does not increase"):
        measure.frequency(t, np.sin(2 * np.pi * F0 * t), 2 * T0, 38 * T0)


def test_peak_to_peak():
    t = sampled(50, points=400)
    v = 0.9 + 0.3 * np.sin(2 * np.pi * F0 * t)
    v[t > 30 * T0] *= 2
    assert measure.peak_to_peak(t, v, 5 * T0, 25 * T0) == pytest.approx(0.6, rel=1e-3)


# ----------------------------------------------------------------------
# envelope and start-up
# ----------------------------------------------------------------------

def growing(t, start, tau, first, final):
    amplitude = np.minimum(final, first * np.exp(np.maximum(t - start, 0) / tau))
    return amplitude * np.sin(2 * np.pi * F0 * t)


def test_envelope_of_steady_sine():
    t = sampled(30, points=200)
    centre, amplitude = measure.envelope(t, 0.4 * np.sin(2 * np.pi * F0 * t + 0.3), T0)
    assert centre.size == 30
    assert centre[0] == pytest.approx(0.5 * T0)
    np.testing.assert_allclose(amplitude, 0.4, rtol=1e-3)


def test_t90_exponential_growth():
    start, tau, first, final = 10e-9, 5e-9, 1e-3, 0.5
    t = sampled(490, points=100)
    v = growing(t, start, tau, first, final)
    expected = tau * math.log(0.9 * final / first)
    measured = measure.t90(t, v, T0, start, 150e-9, 200e-9)
    assert measured == pytest.approx(expected, rel=0.01)


def test_t90_never_settles():
    t = sampled(490, points=100)
    v = growing(t, 10e-9, 5e-9, 1e-3, 0.5)
    v[t > 190e-9] *= 0.4
    with pytest.raises(MeasurementError, match="never settles"):
        measure.t90(t, v, T0, 10e-9, 150e-9, 200e-9)


def test_t90_already_settled():
    t = sampled(490, points=100)
    with pytest.raises(MeasurementError, match="already"):
        measure.t90(t, 0.5 * np.sin(2 * np.pi * F0 * t), T0, 10e-9, 150e-9, 200e-9)


# ----------------------------------------------------------------------
# quadrature phase
# ----------------------------------------------------------------------

def quadrature(lead_deg, cycles=60):
    t = sampled(cycles, points=100)
    phase = 2 * np.pi * F0 * t
    return t, 0.5 * np.sin(phase), 0.5 * np.sin(phase + math.radians(lead_deg))


def test_q_lead_plus_90():
    t, vi, vq = quadrature(90)
    assert measure.q_lead_deg(t, vi, vq, 10 * T0, 50 * T0) == pytest.approx(90, abs=0.05)
    assert measure.phase_error_deg(t, vi, vq, 10 * T0, 50 * T0) < 0.05


def test_q_lead_swapped_fails_check():
    t, vi, vq = quadrature(90)
    lead = measure.q_lead_deg(t, vq, vi, 10 * T0, 50 * T0)
    assert lead == pytest.approx(-90, abs=0.05)
    assert not 87.5 <= lead <= 92.5
    assert measure.phase_error_deg(t, vq, vi, 10 * T0, 50 * T0) > 2.5


def test_q_lead_37():
    t, vi, vq = quadrature(37)
    assert measure.q_lead_deg(t, vi, vq, 10 * T0, 50 * T0) == pytest.approx(37, abs=0.05)


def test_q_lead_near_180():
    t, vi, vq = quadrature(179.9)
    assert measure.q_lead_deg(t, vi, vq, 10 * T0, 50 * T0) == pytest.approx(179.9, abs=0.05)
    t, vi, vq = quadrature(-179.9)
    assert measure.q_lead_deg(t, vi, vq, 10 * T0, 50 * T0) == pytest.approx(-179.9, abs=0.05)


def test_phase_error_93():
    t, vi, vq = quadrature(93)
    assert measure.phase_error_deg(t, vi, vq, 10 * T0, 50 * T0) == pytest.approx(3, abs=0.05)


def test_q_lead_other_frequency():
    t = sampled(60, points=100)
    vi = np.sin(2 * np.pi * F0 * t)
    vq = np.sin(2 * np.pi * 1.5 * F0 * t)
    with pytest.raises(MeasurementError, match="crossings of I but"):
        measure.q_lead_deg(t, vi, vq, 10 * T0, 50 * T0)


def test_q_lead_dead_q():
    t = sampled(60, points=100)
    with pytest.raises(MeasurementError, match=r"q_lead_deg \(Q\)"):
        measure.q_lead_deg(t, np.sin(2 * np.pi * F0 * t), np.zeros(t.size) + 1e-3, 10 * T0, 50 * T0)


# ----------------------------------------------------------------------
# pushing and worst case
# ----------------------------------------------------------------------

SUPPLIES = [1.71, 1.755, 1.80, 1.845, 1.89]


def linear_pieces(slopes_mhz_per_v):
    freq = [2.44e9]
    for k, slope in enumerate(slopes_mhz_per_v):
        freq.append(freq[-1] + slope * 1e6 * (SUPPLIES[k + 1] - SUPPLIES[k]))
    return freq


@pytest.mark.parametrize("slopes, largest", [
    ([-5, -12, -8, -3], 12),
    ([3, 5, 9, -15], 15),
    ([-15, 9, 5, 3], 15),
])
def test_pushing_known_slopes(slopes, largest):
    freq = linear_pieces(slopes)
    assert measure.pushing_mhz_per_v(SUPPLIES, freq) == pytest.approx(largest, rel=1e-6)
    assert measure.pushing_mhz_per_v(SUPPLIES[::-1], freq[::-1]) == pytest.approx(largest, rel=1e-6)
    order = [2, 0, 4, 1, 3]
    shuffled = measure.pushing_mhz_per_v([SUPPLIES[k] for k in order], [freq[k] for k in order])
    assert shuffled == pytest.approx(largest, rel=1e-6)


def test_pushing_bad_input():
    with pytest.raises(MeasurementError, match="at least two"):
        measure.pushing_mhz_per_v([1.8], [2.44e9])
    with pytest.raises(MeasurementError, match="repeated supply"):
        measure.pushing_mhz_per_v([1.71, 1.8, 1.8], [2.44e9, 2.441e9, 2.442e9])
    with pytest.raises(MeasurementError, match="3 supplies but 2"):
        measure.pushing_mhz_per_v([1.71, 1.8, 1.89], [2.44e9, 2.441e9])
    with pytest.raises(MeasurementError, match="not finite"):
        measure.pushing_mhz_per_v([1.71, 1.8], [2.44e9, np.nan])


def test_worst_both_orders():
    assert measure.worst({"tt": 1.5, "ss_hot": 2.5}) == ("ss_hot", 2.5)
    assert measure.worst({"ss_hot": 2.5, "tt": 1.5}) == ("ss_hot", 2.5)
    assert measure.worst({"tt": 2.5, "ss_hot": 1.5}) == ("tt", 2.5)
    assert measure.worst({"ff_cold": -4.0, "tt": -1.0}) == ("tt", -1.0)


def test_worst_bad_input():
    with pytest.raises(MeasurementError, match="no values"):
        measure.worst({})
    with pytest.raises(MeasurementError, match="ss_cold is nan"):
        measure.worst({"tt": 1.0, "ss_cold": float("nan")})


# ----------------------------------------------------------------------
# settle test
# ----------------------------------------------------------------------

def rising_sine(tau, stop, f=F0):
    t = np.linspace(0, stop, int(stop * f * 64))
    return t, (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * f * t + 0.3)


def test_settle_time_envelope():
    # ratio (1 - exp(-(ts + span)/tau)) / (1 - exp(-ts/tau)) = 1.005 fixes ts
    tau = 5e-9
    t, v = rising_sine(tau, 120e-9)
    found = measure.settle_time(t, v, 0.0, 120e-9)
    ts = np.linspace(1e-9, 100e-9, 200001)
    ratio = (1 - np.exp(-(ts + 10e-9) / tau)) / (1 - np.exp(-ts / tau))
    expected = ts[np.argmax(ratio <= 1.005)]
    assert abs(found - expected) < 1.5 * T0


def test_settle_time_frequency_step():
    # 1 % frequency step at 40 ns with a steady amplitude
    t = np.linspace(0, 100e-9, 20000)
    f = np.where(t < 40e-9, F0, 1.01 * F0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    found = measure.settle_time(t, np.sin(phase), 30e-9, 100e-9)
    assert 40e-9 <= found < 40e-9 + 2 * T0


def test_settle_time_small_frequency_step_passes():
    # a 0.3 % step stays inside the tolerance
    t = np.linspace(0, 60e-9, 12000)
    f = np.where(t < 40e-9, F0, 1.003 * F0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    assert measure.settle_time(t, np.sin(phase), 30e-9, 60e-9) < 30e-9 + 2 * T0


def test_settle_time_span_scales():
    t, v = rising_sine(5e-9, 150e-9)
    short = measure.settle_time(t, v, 0.0, 150e-9, span=10e-9)
    long = measure.settle_time(t, v, 0.0, 150e-9, span=20e-9)
    # exp(-ts/tau) * (1 - exp(-span/tau)) = 0.005 near the end of the growth
    assert long > short
    expected = 5e-9 * math.log((1 - math.exp(-4)) / (1 - math.exp(-2)))
    assert abs((long - short) - expected) < 1.5 * T0


def test_settle_time_never():
    t, v = rising_sine(40e-9, 60e-9)
    with pytest.raises(MeasurementError, match="moves by more than"):
        measure.settle_time(t, v, 0.0, 60e-9)


def test_settle_time_flat_input():
    t = np.linspace(0, 50e-9, 5000)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.zeros_like(t), 0.0, 50e-9)


def test_settle_time_bad_window():
    t, v = rising_sine(5e-9, 60e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, v, 10e-9, 80e-9)


def test_settled_window_follows_test():
    t, v = rising_sine(5e-9, 120e-9)
    settled, first, last = measure.settled_window(t, v, 0.0, 120e-9, 5e-9)
    assert first == pytest.approx(settled + 10e-9)
    assert last == pytest.approx(first + 5e-9)


def test_settled_window_too_late():
    t, v = rising_sine(5e-9, 45e-9)
    with pytest.raises(MeasurementError):
        measure.settled_window(t, v, 0.0, 45e-9, 20e-9)


def test_cycles_amplitude_and_frequency():
    t = sampled(200)
    v = 0.4 * np.sin(2 * np.pi * F0 * t)
    middle, frequency, amplitude = measure.cycles(t, v, 10 * T0, 190 * T0)
    np.testing.assert_allclose(frequency, F0, rtol=1e-3)
    np.testing.assert_allclose(amplitude, 0.4, rtol=5e-3)
    assert middle.size == frequency.size == amplitude.size >= 178


# ----------------------------------------------------------------------
# start-up figures
# ----------------------------------------------------------------------

def quadrature_startup(lead_deg, tau=4e-9, en=2e-9, stop=125e-9):
    t = np.linspace(0, stop, int(stop * F0 * 40))
    envelope = np.where(t > en, 1 - np.exp(-np.clip(t - en, 0, None) / tau), 0.0)
    phase = 2 * np.pi * F0 * t
    return t, envelope * np.sin(phase), envelope * np.sin(phase + math.radians(lead_deg))


def test_startup_figures():
    t, vi, vq = quadrature_startup(90.0)
    figures = measure.startup(t, vi, vq, 2e-9, 125e-9)
    # 90 % of a 1 - exp(-t/tau) envelope at tau * ln 10
    assert figures["t90_ns"] == pytest.approx(4.0 * math.log(10), abs=0.5)
    assert figures["q_lead_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["phase_err_deg"] < 0.1
    assert figures["settle_ns"] < 30


def test_startup_swapped_channels():
    t, vi, vq = quadrature_startup(90.0)
    figures = measure.startup(t, vq, vi, 2e-9, 125e-9)
    assert figures["q_lead_deg"] == pytest.approx(-90.0, abs=0.1)
    assert figures["phase_err_deg"] == pytest.approx(180.0, abs=0.1)


def test_startup_later_channel_counts():
    t, vi, _ = quadrature_startup(90.0, tau=4e-9)
    _, _, vq = quadrature_startup(90.0, tau=8e-9)
    assert measure.startup(t, vi, vq, 2e-9, 125e-9)["t90_ns"] == pytest.approx(8.0 * math.log(10), abs=0.7)
    assert measure.startup(t, vq, vi, 2e-9, 125e-9)["t90_ns"] == pytest.approx(8.0 * math.log(10), abs=0.7)


def test_startup_not_settled():
    t, vi, vq = quadrature_startup(90.0, tau=60e-9)
    with pytest.raises(MeasurementError):
        measure.startup(t, vi, vq, 2e-9, 125e-9)


# ----------------------------------------------------------------------
# logic pins
# ----------------------------------------------------------------------

def test_code_most_significant_first():
    t = np.array([0.0, 1.0, 1.2, 3.0])
    high = np.array([1.8, 1.8, 1.8, 1.8])
    low = np.zeros(4)
    rising = np.array([0.0, 0.0, 1.8, 1.8])
    assert measure.code(t, [high, low, low], 0.5, 1.8) == 4
    assert measure.code(t, [low, high, high], 0.5, 1.8) == 3
    assert measure.code(t, [high, low, rising], 0.5, 1.8) == 4
    assert measure.code(t, [high, low, rising], 2.0, 1.8) == 5


def test_code_mid_edge():
    t = np.array([0.0, 1.0, 1.2, 3.0])
    rising = np.array([0.0, 0.0, 1.8, 1.8])
    with pytest.raises(MeasurementError, match="between logic levels"):
        measure.code(t, [rising], 1.1, 1.8)


def test_code_outside_data():
    t = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.code(t, [np.zeros(2)], 2.0, 1.8)
