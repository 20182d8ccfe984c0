# ----------------------------------------------------------------------
# test_figures.py  known answers for steering and band coverage
# ----------------------------------------------------------------------
import numpy as np
import pytest

from nesqo import MeasurementError, figures


def steer_case(depth, count=400):
    phase = np.linspace(0, 4 * np.pi, count)
    lo = np.sin(phase)
    share = 0.5 + 0.5 * depth * np.tanh(8 * lo) / np.tanh(8)
    return lo, share, 1 - share


def test_steer_full_and_partial():
    assert figures.steer_pct(*steer_case(1.0)) == pytest.approx(100.0, abs=0.5)
    assert figures.steer_pct(*steer_case(0.6)) == pytest.approx(80.0, abs=0.5)


def test_steer_one_way_is_the_smaller_side():
    lo = np.sin(np.linspace(0, 4 * np.pi, 400))
    share = np.where(lo > 0, 0.95, 0.3)
    assert figures.steer_pct(lo, share, 1 - share) == pytest.approx(70.0, abs=1e-9)
    share = np.where(lo > 0, 0.7, 0.05)
    assert figures.steer_pct(lo, share, 1 - share) == pytest.approx(70.0, abs=1e-9)


def test_steer_swapped_sides_read_low():
    lo, plus, minus = steer_case(1.0)
    assert figures.steer_pct(lo, minus, plus) < 1.0


def test_steer_rejects_bad_input():
    lo = np.array([1.0, -1.0])
    with pytest.raises(MeasurementError):
        figures.steer_pct(lo, [1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        figures.steer_pct(lo, [0.0, 0.0], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        figures.steer_pct(lo, [1.0, np.nan], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        figures.steer_pct(np.array([1.0, 0.5]), [1.0, 1.0], [1.0, 1.0])


def sweep(f_start, f_stop):
    vtunes = np.linspace(0.2, 1.6, 8)
    return list(zip(vtunes, np.linspace(f_start, f_stop, 8)))


def test_overlap_and_gap():
    bands = {0: sweep(2.50e9, 2.45e9), 1: sweep(2.46e9, 2.41e9), 2: sweep(2.40e9, 2.35e9)}
    # 0/1 overlap by 10 MHz, 1/2 leave a 10 MHz gap
    assert figures.overlap_mhz(bands, 2.36e9, 2.52e9) == pytest.approx(-10.0, abs=1e-6)
    reordered = {5: bands[2], 7: bands[0], 6: bands[1]}
    assert figures.overlap_mhz(reordered, 2.36e9, 2.52e9) == pytest.approx(-10.0, abs=1e-6)


def test_overlap_ignores_junctions_outside_range():
    bands = {0: sweep(2.70e9, 2.60e9), 1: sweep(2.50e9, 2.40e9), 2: sweep(2.42e9, 2.30e9)}
    # the 0/1 gap of 100 MHz lies above 2.52 GHz
    assert figures.overlap_mhz(bands, 2.36e9, 2.52e9) == pytest.approx(20.0, abs=1e-6)


def test_monotonic():
    rising = {0: sweep(2.40e9, 2.45e9), 1: sweep(2.30e9, 2.35e9)}
    falling = {0: sweep(2.45e9, 2.40e9)}
    assert figures.monotonic(rising)
    assert figures.monotonic(falling)
    assert not figures.monotonic({**rising, 2: sweep(2.45e9, 2.40e9)})
    folded = {0: [(0.2, 2.45e9), (0.9, 2.40e9), (1.6, 2.44e9)]}
    assert not figures.monotonic(folded)


def test_band_ranges_reject_bad_input():
    with pytest.raises(MeasurementError):
        figures.band_ranges({})
    with pytest.raises(MeasurementError):
        figures.band_ranges({0: [(0.2, 2.4e9)]})
    with pytest.raises(MeasurementError):
        figures.band_ranges({0: [(0.2, 2.4e9), (0.4, float("nan"))]})


def fm_signal(deviation, carrier=2.44e9, modulation=16e6, stop=150e-9, step=2e-12):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * carrier * t - deviation / modulation * np.cos(2 * np.pi * modulation * t)
    return t, np.sin(phase)


def test_fm_deviation_known_answer():
    t, v = fm_signal(300e3)
    assert figures.fm_deviation_hz(t, v, 16e6, 20e-9, 145e-9) == pytest.approx(300e3, rel=0.02)
    t, v = fm_signal(600e3)
    assert figures.fm_deviation_hz(t, v, 16e6, 20e-9, 145e-9) == pytest.approx(600e3, rel=0.02)


def test_fm_deviation_rejects_short_window():
    t, v = fm_signal(300e3)
    with pytest.raises(MeasurementError):
        figures.fm_deviation_hz(t, v, 16e6, 20e-9, 60e-9)


def test_spur_level():
    # 20 MHz/V on the square's 12.7 mV fundamental is about -42 dBc
    assert figures.spur_dbc(20e6 * 0.0127, 16e6) == pytest.approx(-42.0, abs=0.1)
    assert figures.spur_dbc(10e6 * 0.0127, 16e6) == pytest.approx(-48.0, abs=0.1)
    with pytest.raises(MeasurementError):
        figures.spur_dbc(0.0, 16e6)


# ----------------------------------------------------------------------
# smallest Kvco
# ----------------------------------------------------------------------

def linear_band(f0, slope, levels=(0.2, 0.6, 1.0, 1.6)):
    return [(v, f0 - slope * v) for v in levels]


def test_kvco_min_linear():
    sweeps = {0: linear_band(2.6e9, 50e6), 1: linear_band(2.55e9, 30e6)}
    assert figures.kvco_min_mhz_per_v(sweeps) == pytest.approx(30.0)


def test_kvco_min_order_of_points():
    band = linear_band(2.6e9, 40e6)
    assert figures.kvco_min_mhz_per_v({0: band[::-1], 1: linear_band(2.5e9, 60e6)}) == pytest.approx(40.0)
    assert figures.kvco_min_mhz_per_v({1: linear_band(2.5e9, 60e6), 0: band}) == pytest.approx(40.0)


def test_kvco_min_fold_is_negative():
    # f rises by 2.5 MHz from 0.2 to 0.4 V, as a fold near the low end would
    band = [(0.2, 2.5389e9), (0.4, 2.5414e9), (0.6, 2.52e9)]
    assert figures.kvco_min_mhz_per_v({0: band}) == pytest.approx(-12.5)


def test_kvco_min_repeated_point():
    with pytest.raises(MeasurementError):
        figures.kvco_min_mhz_per_v({0: [(0.2, 2.5e9), (0.2, 2.49e9)]})


def test_kvco_min_empty():
    with pytest.raises(MeasurementError):
        figures.kvco_min_mhz_per_v({})


def test_fm_phasors_take_a_window_of_exactly_one_period():
    t = np.arange(0.0, 200e-9, 2e-12)
    v = np.sin(2 * np.pi * (2.44e9 * t + 300e3 / (2 * np.pi * 8e6) * (1 - np.cos(2 * np.pi * 8e6 * t))))
    first = 26.4e-9
    (phasor,) = figures.fm_phasors_hz(t, v, [8e6], first, first + 125e-9)
    assert phasor == pytest.approx(-300e3j, abs=5e3)
