# ----------------------------------------------------------------------
# test_model.py  model fit and the SystemVerilog model in Icarus
# ----------------------------------------------------------------------
import math
import shutil
import subprocess

import numpy as np
import pytest

from nesqo import MeasurementError, figures, measure, model
from nesqo.sim import ROOT

F0 = 2.44e9


def fm_signal(deviations, step=2e-12, stop=400e-9):
    """sin of a carrier whose frequency is F0 + sum of d * sin or cos (2 pi fm t)."""
    t = np.arange(0.0, stop, step)
    phase = F0 * t
    for fm, d, kind in deviations:
        if kind == "sin":
            phase += d / (2 * np.pi * fm) * (1 - np.cos(2 * np.pi * fm * t))
        else:
            phase += d / (2 * np.pi * fm) * np.sin(2 * np.pi * fm * t)
    return t, np.sin(2 * np.pi * phase)


# ----------------------------------------------------------------------
# frequency deviation phasors
# ----------------------------------------------------------------------

def test_phasors_of_two_tones():
    t, v = fm_signal([(8e6, 300e3, "sin"), (64e6, 120e3, "cos")])
    sine, cosine = figures.fm_phasors_hz(t, v, [8e6, 64e6], 20e-9, 395e-9)
    assert sine == pytest.approx(-1j * 300e3, abs=3e3)
    assert cosine == pytest.approx(120e3, abs=3e3)


def test_phasor_sign_follows_the_deviation():
    t, v = fm_signal([(16e6, -200e3, "sin")])
    (phasor,) = figures.fm_phasors_hz(t, v, [16e6], 20e-9, 395e-9)
    assert phasor.imag == pytest.approx(200e3, rel=0.02)


def test_phasors_need_a_whole_period():
    t, v = fm_signal([(8e6, 300e3, "sin")], stop=100e-9)
    with pytest.raises(MeasurementError):
        figures.fm_phasors_hz(t, v, [8e6], 0.0, 99e-9)


# ----------------------------------------------------------------------
# high-pass fit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ks, kd, fc", [(5e6, 80e6, 34e6), (-2e6, 40e6, 12e6), (1e6, -60e6, 90e6)])
def test_highpass_fit_recovers_its_terms(ks, kd, fc):
    freqs = np.array([8e6, 64e6])
    found_kd, found_fc = model.fit_highpass(ks, freqs, model.response(ks, kd, fc, freqs))
    assert found_kd == pytest.approx(kd, rel=0.01)
    assert found_fc == pytest.approx(fc, rel=0.01)


def test_highpass_fit_needs_two_frequencies():
    with pytest.raises(MeasurementError):
        model.fit_highpass(1e6, [8e6], [2e6 + 1e6j])


def test_slope_and_its_inputs():
    assert model.slope([1.71, 1.8, 1.89], [2.4400e9, 2.4409e9, 2.4418e9]) == pytest.approx(10e6, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.slope([1.8, 1.8], [2.44e9, 2.45e9])


# ----------------------------------------------------------------------
# band bits of an LC tank
# ----------------------------------------------------------------------

L, C0, CBITS = 1.0e-9, 3.5e-12, (0.10e-12, 0.21e-12, 0.40e-12)


def tank_hz(band):
    c = C0 + sum(CBITS[k] for k in range(3) if (band >> k) & 1)
    return 1 / (2 * np.pi * math.sqrt(L * c))


@pytest.mark.parametrize("band", [0, 2, 5, 7])
def test_bit_steps_of_a_tank(band):
    steps = model.bit_steps(band, tank_hz(band), {k: tank_hz(band ^ (1 << k)) for k in range(3)})
    expected = [1e18 * 4 * np.pi ** 2 * L * c for c in CBITS]
    assert steps == pytest.approx(expected, rel=1e-9)


def test_bit_steps_reject_a_bit_that_raises_f():
    flipped = {k: tank_hz(2 ^ (1 << k)) for k in range(3)}
    flipped[1], flipped[2] = flipped[2], tank_hz(2) * 0.9
    with pytest.raises(MeasurementError):
        model.bit_steps(2, tank_hz(2), flipped)


def test_bit_steps_need_every_bit():
    with pytest.raises(MeasurementError):
        model.bit_steps(2, tank_hz(2), {0: tank_hz(3), 1: tank_hz(0)})


# ----------------------------------------------------------------------
# sideband from a phase record
# ----------------------------------------------------------------------

def test_phase_sideband_known_answer():
    t = np.arange(0.0, 1e-6, 0.5e-9)
    beta = 0.01
    phase = F0 * t + beta / (2 * np.pi) * np.sin(2 * np.pi * 16e6 * t + 0.3)
    assert model.phase_sideband_dbc(t, phase, 16e6, 0.0, t[-1]) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)


def test_phase_sideband_needs_a_period():
    t = np.arange(0.0, 30e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        model.phase_sideband_dbc(t, F0 * t, 16e6, 0.0, t[-1])


# ----------------------------------------------------------------------
# parameter file and the model in Icarus
# ----------------------------------------------------------------------

SCALARS = {"band_fit": 2, "vdd0": 1.8, "ks_mhz_per_v": 5.0, "kd_mhz_per_v": 60.0, "fc_mhz": 30.0,
           "q_lead_deg": 89.0, "t90_ns": 12.0, "lo_vpp": 1.2, "l1m_dbc": -115.0}
VTUNE = (0.2, 0.4, 0.7, 1.1, 1.6)
TABLE = (2.58e9, 2.53e9, 2.47e9, 2.41e9, 2.38e9)
STEPS = (0.004, 0.008, 0.016)


def test_params_need_every_scalar(tmp_path):
    scalars = dict(SCALARS)
    del scalars["fc_mhz"]
    with pytest.raises(MeasurementError):
        model.write_params(tmp_path / "x.par", scalars, VTUNE, TABLE, STEPS)


def test_static_reader_rejects_garbled_and_short_files(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("2 0.7000 1.8000 2470000000.0\n2 0.9000\n")
    with pytest.raises(MeasurementError):
        model.read_static(path, [(2, 0.7, 1.8), (2, 0.9, 1.8)])
    path.write_text("2 0.7000 1.8000 2470000000.0\n")
    with pytest.raises(MeasurementError):
        model.read_static(path, [(2, 0.7, 1.8), (2, 0.9, 1.8)])


def icarus(folder, *plusargs):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp",                     str(ROOT / "model/nesqo_model.sv"), str(ROOT / "model/nesqo_model_tb.sv")],
                   cwd=folder, check=True)
    result = subprocess.run(["vvp", "-n", "tb.vvp", *plusargs], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    return result.stdout


def test_model_frequency_bits_and_pushing(tmp_path):
    model.write_params(tmp_path / "nesqo_model.par", SCALARS, VTUNE, TABLE, STEPS)
    points = [(2, 0.7, 1.8), (2, 1.1, 1.8), (6, 0.7, 1.8), (3, 0.4, 1.8), (2, 0.7, 1.9)]
    (tmp_path / "points.txt").write_text("".join(f"{b} {v} {s}\n" for b, v, s in points))
    icarus(tmp_path, "+points=points.txt", "+out=static.txt", "+hold_ns=100")
    f = model.read_static(tmp_path / "static.txt", points)
    assert f[0] == pytest.approx(2.47e9, rel=1e-9)
    assert f[1] == pytest.approx(2.41e9, rel=1e-9)
    assert f[2] == pytest.approx(1e9 / math.sqrt(1 / 2.47 ** 2 + STEPS[2]), rel=1e-9)
    assert f[3] == pytest.approx(1e9 / math.sqrt(1 / 2.53 ** 2 + STEPS[0]), rel=1e-9)
    assert f[4] - f[0] == pytest.approx(0.1 * 5e6, rel=1e-3)


def test_model_ripple_sideband(tmp_path):
    scalars = dict(SCALARS, l1m_dbc=-200.0)
    model.write_params(tmp_path / "nesqo_model.par", scalars, VTUNE, TABLE, STEPS)
    icarus(tmp_path, "+ripple_hz=16e6", "+ripple_vpp=0.02", "+vdd=1.8", "+band=2", "+vtune=0.7",
           "+start_ns=200", "+stop_ns=1200", "+out=ripple.txt")
    record = np.loadtxt(tmp_path / "ripple.txt")
    spur = model.phase_sideband_dbc(record[:, 0] * 1e-9, record[:, 1], 16e6, 200e-9, 1200e-9)

    # the square's fundamental through H(16 MHz); the 1 ns edges cut it by sinc(pi f 1 ns)
    fundamental = 4 / np.pi * 0.01 * np.sinc(16e6 * 1e-9)
    deviation = abs(model.response(5e6, 60e6, 30e6, 16e6)) * fundamental
    assert spur == pytest.approx(figures.spur_dbc(deviation, 16e6), abs=0.1)


def test_model_q_leads_i(tmp_path):
    model.write_params(tmp_path / "nesqo_model.par", dict(SCALARS, l1m_dbc=-200.0), VTUNE, TABLE, STEPS)
    icarus(tmp_path, "+ripple_hz=16e6", "+ripple_vpp=0.0", "+vdd=1.8", "+band=2", "+vtune=0.7",
           "+start_ns=100", "+stop_ns=110", "+fine", "+out=ripple.txt")
    record = np.loadtxt(tmp_path / "ripple.txt")
    t = record[:, 0] * 1e-9
    assert measure.q_lead_deg(t, record[:, 2], record[:, 3], t[0], t[-1]) == pytest.approx(89.0, abs=0.2)
    assert measure.peak_to_peak(t, record[:, 2], t[0], t[-1]) == pytest.approx(1.2, rel=0.01)


def test_model_amplitude_reaches_90_percent_at_t90(tmp_path):
    model.write_params(tmp_path / "nesqo_model.par", dict(SCALARS, l1m_dbc=-200.0), VTUNE, TABLE, STEPS)
    icarus(tmp_path, "+ripple_hz=16e6", "+ripple_vpp=0.0", "+vdd=1.8", "+band=2", "+vtune=0.7",
           "+start_ns=0", "+stop_ns=60", "+fine", "+out=ripple.txt")
    record = np.loadtxt(tmp_path / "ripple.txt")
    t = record[:, 0] * 1e-9
    t90 = measure.t90(t, record[:, 2], 1 / 2.47e9, 1e-9, 40e-9, t[-1])
    assert t90 == pytest.approx(12e-9, abs=0.5e-9)


def test_model_phase_noise_at_1mhz(tmp_path):
    """A phase walk whose increments over tau have variance D gives L(fm) = D / (tau (2 pi fm)^2)."""
    model.write_params(tmp_path / "nesqo_model.par", dict(SCALARS, l1m_dbc=-100.0), VTUNE, TABLE, STEPS)
    icarus(tmp_path, "+ripple_hz=16e6", "+ripple_vpp=0.0", "+vdd=1.8", "+band=2", "+vtune=0.7",
           "+start_ns=20", "+stop_ns=4020", "+out=ripple.txt")
    record = np.loadtxt(tmp_path / "ripple.txt")
    tau = 2.5e-9
    lag = int(round(tau / ((record[1, 0] - record[0, 0]) * 1e-9)))
    steps = 2 * np.pi * (record[lag::lag, 1] - record[:-lag:lag, 1])
    level = 10 * np.log10(steps.var() / (tau * (2 * np.pi * 1e6) ** 2))
    assert level == pytest.approx(-100.0, abs=0.5)


@pytest.mark.parametrize("drop", ["f_ghz 4", "bit_u 1"])
def test_model_refuses_a_short_parameter_file(tmp_path, drop):
    model.write_params(tmp_path / "nesqo_model.par", SCALARS, VTUNE, TABLE, STEPS)
    lines = (tmp_path / "nesqo_model.par").read_text().splitlines()
    (tmp_path / "nesqo_model.par").write_text("\n".join(line for line in lines if not line.startswith(drop)) + "\n")
    (tmp_path / "points.txt").write_text("2 0.7 1.8\n")
    with pytest.raises(AssertionError):
        icarus(tmp_path, "+points=points.txt", "+out=static.txt", "+hold_ns=100")
