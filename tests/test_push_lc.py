# ----------------------------------------------------------------------
# test_push_lc.py  pushing known answer from an ngspice LC oscillator
# ----------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nesqo import measure, wave

FIXTURE = Path(__file__).parent / "cases" / "push_lc.sp"
SUPPLIES = [1.71, 1.755, 1.80, 1.845, 1.89]
INDUCTANCE = 2e-9
C0 = 2.089e-12
KC = 0.01
START = 20e-9
STOP = 110e-9
STEP = 8e-12

DECK = """push_lc run
.param vdd={vdd} lt={inductance} c0={c0} kc={kc}
.include "{fixture}"
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p {stop} 0 {step} uic
let vt = v(t) - v(vdd)
wrdata {output} vt
.endc
.end
"""


def simulate(folder, vdd, step):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, the pushing known-answer test cannot run")
    name = f"push_{vdd:.3f}_{step * 1e12:g}p"
    deck = folder / f"{name}.sp"
    output = folder / f"{name}.txt"
    deck.write_text(DECK.format(vdd=vdd, inductance=INDUCTANCE, c0=C0, kc=KC, fixture=FIXTURE,
                                stop=STOP, step=step, output=output.name))
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, f"{deck}: ngspice exited with {run.returncode}\n{run.stdout}{run.stderr}"

    waves = wave.read(output)
    t = waves["time"]
    v = waves["vt"]
    edges = measure.crossings(t, v)
    assert ((edges >= START) & (edges <= STOP)).sum() > 200, f"{output}: fewer than 200 cycles measured"
    return measure.frequency(t, v, START, STOP)


@pytest.fixture(scope="module")
def frequencies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("push_lc")
    return {step: np.array([simulate(folder, vdd, step) for vdd in SUPPLIES])
            for step in (STEP, STEP / 2)}


def analytic_slope(vdd):
    capacitance = C0 * (1 + KC * vdd)
    f = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))
    return -(f / 2) * C0 * KC / capacitance


def test_slope_matches_tank(frequencies):
    freq = frequencies[STEP]
    middles = np.add(SUPPLIES[1:], SUPPLIES[:-1]) / 2
    expected = np.array([analytic_slope(vdd) for vdd in middles])
    measured = np.diff(freq) / np.diff(SUPPLIES)
    np.testing.assert_allclose(measured, expected, rtol=0.05)

    largest = np.abs(expected).max() / 1e6
    assert measure.pushing_mhz_per_v(SUPPLIES, freq) == pytest.approx(largest, rel=0.05)
    assert measure.pushing_mhz_per_v(SUPPLIES[::-1], freq[::-1]) == pytest.approx(largest, rel=0.05)


def test_half_step_moves_differences_little(frequencies):
    coarse = np.diff(frequencies[STEP])
    fine = np.diff(frequencies[STEP / 2])
    np.testing.assert_allclose(fine, coarse, rtol=0.05)
