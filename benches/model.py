# ----------------------------------------------------------------------
# model.py  real-number model fitted to this corner's transistor runs
# ----------------------------------------------------------------------
import os
import subprocess

import numpy as np

from nesqo import MeasurementError, figures, measure, model, sim, wave

TARGET = 2.44e9
TOLERANCE = 5e6     # static run at the searched setting

# tuning table of the setting's band, the points that check it, and bits
FIT_VTUNE = (0.2, 0.4, 0.7, 1.1, 1.6)
CHECK_VTUNE = (0.3, 0.9, 1.35)
NEIGHBOUR_VTUNE = 0.55

# static supplies: settle, then 60 cycles
SUPPLIES = 5
SETTLED = 40e-9
CYCLES = 60
MAX_STEP = 4e-12

# Sines at 12 and 32 MHz fit the high-pass; the 16 MHz square checks it.
# Each run holds whole periods after it settles.
SINE_HZ = (12e6, 32e6)
SINE_V = 0.01
SQUARE_HZ = 16e6
SQUARE_VPP = 0.02
RIPPLE_SETTLED = 45e-9
WINDOWS = {12e6: 1 / 12e6, 32e6: 2 / 32e6, 16e6: 1 / 16e6}

# frequency points settled 13 to 17 ns after EN at tt
STOPS = (32e-9,) + sim.STOPS

# Phase noise at 1 MHz, from pn's estimate on the extracted core at each
# corner (two-core clean-clone .ci/run of 63a03b8). pn takes 4.6
# CPU-minutes a corner, so the model bench does not run it again.
L1M_DBC = {"tt": -114.7, "ss_hot": -114.9, "ss_cold": -113.5, "ff_cold": -113.0}

# model runs
MODEL_FILES = ("model/nesqo_model.sv", "model/nesqo_model_tb.sv")
MODEL_START = 200e-9
MODEL_PERIODS = 16
TIMEOUT = 600

corner = sim.Corner.from_env()
vdd_min = float(os.environ["SIGNOFF_VDD_MIN"])
vdd_max = float(os.environ["SIGNOFF_VDD_MAX"])
if corner.name not in L1M_DBC:
    raise MeasurementError(f"model: no phase-noise estimate recorded for corner {corner.name}")

# setting for 2.44 GHz, searched from the corner's recorded one
search = sim.find_setting(lambda points: sim.oscillator_frequencies(corner, corner.folder / "search", points, STOPS),
                          **sim.search_start(corner.name))
setting_band, setting_vtune = search.band, search.vtune
tran = f"tran {sim.number(MAX_STEP / 2)} {{}} 0 {sim.number(MAX_STEP)}"
params = {"ten": sim.EN_EDGE, **sim.band_bits(setting_band), "vtune": setting_vtune, "sig": 0}

# ----------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------
neighbour = setting_band - 1 if setting_band > 0 else setting_band + 1
fit_points = [(setting_band, v) for v in FIT_VTUNE]
bit_points = [(setting_band ^ (1 << bit), setting_vtune) for bit in range(model.BITS)]
check_points = [(setting_band, v) for v in CHECK_VTUNE] + [(neighbour, NEIGHBOUR_VTUNE)]

# statics at the setting, each from its own DC state
start = sim.EN_EDGE + SETTLED
stop = start + CYCLES / TARGET
supplies = np.linspace(vdd_min, vdd_max, SUPPLIES)
nominal = int(np.argmin(abs(supplies - corner.vdd)))
supplies[nominal] = corner.vdd
jobs = []
for index, vdd in enumerate(supplies):
    name = f"static_{index}"
    path = sim.write_deck(
        corner.folder / f"{name}.sp", f"nesqo model: static run at VDD {vdd:.4f} V",
        corner.includes(), {**params, "vdd": vdd}, ["vvt vt_drv 0 {vtune}"],
        ["save v(ip) v(in) v(qp) v(qn)", tran.format(sim.number(stop))]
        + sim.wrdata(f"{name}.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)"]))
    jobs.append(sim.Job([path], (f"{name}.txt",)))

# ripples from t = 0, so that the fit sees their steady response
half = 0.5 / SQUARE_HZ
low, high = corner.vdd - SQUARE_VPP / 2, corner.vdd + SQUARE_VPP / 2
ripples = {f"sine_{f / 1e6:g}": (f, f"alter @vdd[sin] = [ {sim.number(corner.vdd)} {sim.number(SINE_V)} {sim.number(f)} ]")
           for f in SINE_HZ}
ripples["square"] = (SQUARE_HZ, f"alter @vdd[pulse] = [ {sim.number(low)} {sim.number(high)} 0 1n 1n "
                                f"{sim.number(half - 1e-9)} {sim.number(2 * half)} ]")
for name, (f, alter) in ripples.items():
    path = sim.write_deck(
        corner.folder / f"{name}.sp", f"nesqo model: {name} ripple on VDD at the 2.44 GHz setting",
        corner.includes(), params, ["vvt vt_drv 0 {vtune}"],
        [alter, "save v(ip) v(in)", tran.format(sim.number(RIPPLE_SETTLED + WINDOWS[f]))]
        + sim.wrdata(f"{name}.txt", ["v(ip)", "v(in)"]))
    jobs.append(sim.Job([path], (f"{name}.txt",)))
sim.run_all(jobs)

points = fit_points + bit_points + check_points
frequencies = dict(zip(points, sim.oscillator_frequencies(corner, corner.folder / "points", points, STOPS)))

# statics: frequency of each, phase, t90 and swing of the nominal
static_hz = []
for index, vdd in enumerate(supplies):
    data = wave.read(corner.folder / f"static_{index}.txt")
    lo = data["v(ip)"] - data["v(in)"]
    settled = measure.settle_time(data["time"], lo, sim.EN_EDGE, stop)
    if settled + measure.SETTLE_SPAN > start:
        raise MeasurementError(f"model: VDD {vdd:.4f} V settles at {settled * 1e9:.1f} ns, after the window's start")
    static_hz.append(measure.frequency(data["time"], lo, start, stop))
    print(f"VDD {vdd:.4f} V: {static_hz[-1] / 1e9:.6f} GHz")
    if index == nominal:
        settled_nominal = settled
        lo_q = data["v(qp)"] - data["v(qn)"]
        final = stop - 20e-9
        period = 1 / static_hz[-1]
        q_lead = measure.q_lead_deg(data["time"], lo, lo_q, final, stop)
        t90 = max(measure.t90(data["time"], v, period, sim.EN_EDGE, final, stop) for v in (lo, lo_q))
        lo_vpp = min(measure.peak_to_peak(data["time"], v, final, stop) for v in (lo, lo_q))
setting_hz = static_hz[nominal]
print(f"setting: band {setting_band}, VTUNE {setting_vtune:.4f} V, {setting_hz / 1e9:.5f} GHz")
if abs(setting_hz - TARGET) > TOLERANCE:
    raise MeasurementError(f"model: the static run at the searched setting gives {setting_hz / 1e9:.5f} GHz, "
                           f"more than {TOLERANCE / 1e6:g} MHz from {TARGET / 1e9:g} GHz")

# ripple responses: df/dVDD phasors at the sine lines, deviation at the square's.
# A 64 MHz ripple moves the LO swing by more than the settle test allows, so
# each window starts where the nominal static run passed that test.
first = settled_nominal + measure.SETTLE_SPAN
if first > RIPPLE_SETTLED:
    raise MeasurementError(f"model: the nominal run settles at {settled_nominal * 1e9:.1f} ns, too late for the "
                           f"ripple windows at {RIPPLE_SETTLED * 1e9:g} ns")


def ripple_window(name, f):
    data = wave.read(corner.folder / f"{name}.txt")
    return data["time"], data["v(ip)"] - data["v(in)"], first, first + WINDOWS[f]


measured = []
for f in SINE_HZ:
    t, lo, first, last = ripple_window(f"sine_{f / 1e6:g}", f)
    (phasor,) = figures.fm_phasors_hz(t, lo, [f], first, last)
    measured.append(phasor / (-1j * SINE_V))
t, lo, first, last = ripple_window("square", SQUARE_HZ)
deviation = figures.fm_deviation_hz(t, lo, SQUARE_HZ, first, last)
ripple_tr_dbc = figures.spur_dbc(deviation, SQUARE_HZ)

# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------
ks = (static_hz[-1] - static_hz[0]) / (supplies[-1] - supplies[0])
kd, fc = model.fit_highpass(ks, SINE_HZ, measured)
steps = model.bit_steps(setting_band, setting_hz,
                        {bit: frequencies[(setting_band ^ (1 << bit), setting_vtune)] for bit in range(model.BITS)})
scalars = {
    "band_fit": setting_band, "vdd0": corner.vdd, "ks_mhz_per_v": ks / 1e6, "kd_mhz_per_v": kd / 1e6,
    "fc_mhz": fc / 1e6, "q_lead_deg": q_lead, "t90_ns": t90 * 1e9, "lo_vpp": lo_vpp, "l1m_dbc": L1M_DBC[corner.name],
}
par = corner.folder / f"nesqo_model_{corner.name}.par"
model.write_params(par, scalars, FIT_VTUNE, [frequencies[point] for point in fit_points], steps)
print(f"parameters: {par}")
for name, value in scalars.items():
    print(f"  {name} {value:.6g}")
for f, h in zip(SINE_HZ, measured):
    fitted = model.response(ks, kd, fc, f)
    print(f"  ripple {f / 1e6:g} MHz: transistors {abs(h) / 1e6:.3f} MHz/V at {np.angle(h, deg=True):.1f} deg, "
          f"fit {abs(fitted) / 1e6:.3f} at {np.angle(fitted, deg=True):.1f}")

# ----------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------
vvp = corner.folder / "nesqo_model.vvp"
subprocess.run(["iverilog", "-g2012", "-o", str(vvp)]
               + [str(sim.ROOT / name) for name in MODEL_FILES], check=True, timeout=TIMEOUT)

def icarus(*plusargs):
    result = subprocess.run(["vvp", "-n", str(vvp), f"+nesqo_params={par.name}"] + list(plusargs), cwd=corner.folder,
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise MeasurementError(f"model: Icarus run failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

# static points: every check point, then the setting at each supply
static_points = ([(band, vtune, corner.vdd) for band, vtune in check_points]
                 + [(setting_band, setting_vtune, vdd) for vdd in supplies])
(corner.folder / "model_points.txt").write_text(
    "".join(f"{band} {vtune:.4f} {vdd:.4f}\n" for band, vtune, vdd in static_points))
hold_ns = max(50.0, 20e9 / (2 * np.pi * fc))
icarus("+points=model_points.txt", "+out=model_static.txt", f"+hold_ns={hold_ns:.3f}")
model_hz = model.read_static(corner.folder / "model_static.txt", static_points)

errors = []
for (band, vtune, _), f_model in zip(static_points[:len(check_points)], model_hz):
    f_tr = frequencies[(band, vtune)]
    errors.append(100 * abs(f_model / f_tr - 1))
    print(f"check band {band}, VTUNE {vtune:.2f} V: transistors {f_tr / 1e9:.5f} GHz, model {f_model / 1e9:.5f}")
f_model = model_hz[len(check_points) + nominal]
errors.append(100 * abs(f_model / setting_hz - 1))
print(f"check band {setting_band}, VTUNE {setting_vtune:.4f} V: transistors {setting_hz / 1e9:.5f} GHz, "
      f"model {f_model / 1e9:.5f}")

static_tr = model.slope(supplies, static_hz)
static_model = model.slope(supplies, model_hz[len(check_points):])

# square ripple on the model's VDD
stop_ns = MODEL_START * 1e9 + MODEL_PERIODS * 1e3 / (SQUARE_HZ / 1e6)
icarus(f"+ripple_hz={SQUARE_HZ:g}", f"+ripple_vpp={SQUARE_VPP:g}", f"+vdd={corner.vdd:g}",
       f"+band={setting_band}", f"+vtune={setting_vtune:.4f}", f"+start_ns={MODEL_START * 1e9:g}",
       f"+stop_ns={stop_ns:g}", "+out=model_ripple.txt")
record = np.loadtxt(corner.folder / "model_ripple.txt", ndmin=2)
if record.shape[0] < 100 or record.shape[1] != 4:
    raise MeasurementError("model: the ripple run wrote no phase record")
spur = model.phase_sideband_dbc(record[:, 0] * 1e-9, record[:, 1], SQUARE_HZ, record[0, 0] * 1e-9,
                                record[-1, 0] * 1e-9)

print(f"setting_ghz = {setting_hz / 1e9:.5f}")
print(f"f_err_pct = {max(errors):.3f}")
print(f"ks_mhz_per_v = {ks / 1e6:.3f}")
print(f"ks_abs_mhz_per_v = {abs(ks) / 1e6:.3f}")
print(f"static_tr_mhz_per_v = {static_tr / 1e6:.3f}")
print(f"static_model_mhz_per_v = {static_model / 1e6:.3f}")
print(f"static_err_mhz_per_v = {abs(static_model - static_tr) / 1e6:.3f}")
print(f"kd_mhz_per_v = {kd / 1e6:.3f}")
print(f"fc_mhz = {fc / 1e6:.2f}")
print(f"ripple_deviation_khz = {deviation / 1e3:.2f}")
print(f"ripple_mhz_per_v = {deviation / (4 / np.pi * SQUARE_VPP / 2) / 1e6:.3f}")
print(f"ripple_tr_dbc = {ripple_tr_dbc:.2f}")
print(f"spur_dbc = {spur:.2f}")
print(f"ripple_err_db = {spur - ripple_tr_dbc:.2f}")
print(f"q_lead_deg = {q_lead:.3f}")
print(f"t90_ns = {t90 * 1e9:.2f}")
