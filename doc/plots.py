# ----------------------------------------------------------------------
# plots.py  datasheet curves from the benches of one signoff run
# ----------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nesqo import model, wave

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RANGE_GHZ = (2.36, 2.52)

parser = argparse.ArgumentParser()
parser.add_argument("spec", type=Path, help="the run's spec folder, such as build/signoff/nesqo/spec")
parser.add_argument("out", type=Path, help="folder for the PNG files")
args = parser.parse_args()
args.out.mkdir(parents=True, exist_ok=True)


def log(bench, corner):
    path = args.spec / bench / corner / "command.log"
    if not path.is_file():
        sys.exit(f"plots: no {path}")
    return path.read_text()


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        sys.exit(f"plots: no {name} in the log")
    return float(match.group(1))


def save(fig, name):
    fig.tight_layout()
    fig.savefig(args.out / name, dpi=90)
    plt.close(fig)
    print(f"wrote {args.out / name}")


# ----------------------------------------------------------------------
# tuning curves of every band
# ----------------------------------------------------------------------
fig, axes = plt.subplots(1, 4, figsize=(12, 3.4), sharey=True)
for ax, corner in zip(axes, CORNERS):
    for band, rest in re.findall(r"^band (\d): (.+)$", log("tune", corner), re.MULTILINE):
        pairs = re.findall(r"([\d.]+)V ([\d.]+)", rest)
        ax.plot([float(v) for v, _ in pairs], [float(f) for _, f in pairs], "o-", ms=3, label=f"B={band}")
    ax.axhspan(*RANGE_GHZ, color="0.9")
    ax.set_title(corner)
    ax.set_xlabel("VTUNE (V)")
axes[0].set_ylabel("f (GHz)")
axes[-1].legend(fontsize=7, ncol=2)
save(fig, "tuning.png")

# ----------------------------------------------------------------------
# phase noise against offset, and the block shares at tt
# ----------------------------------------------------------------------
fig, (left, right) = plt.subplots(1, 2, figsize=(10, 3.6))
offsets = np.logspace(4, 7, 100)
for corner in CORNERS:
    text = log("pn", corner)
    l1m, l100k, corner_hz = figure(text, "l1m_dbc"), figure(text, "l100k_dbc"), 1e3 * figure(text, "flicker_corner_khz")
    shape = (1e6 / offsets) ** 2 * (1 + corner_hz / offsets) / (1 + corner_hz / 1e6)
    line, = left.semilogx(offsets, l1m + 10 * np.log10(shape), label=corner)
    left.semilogx([1e5, 1e6], [l100k, l1m], "o", color=line.get_color())
left.axhline(-110, color="k", lw=0.8, ls="--")
left.set_xlabel("offset (Hz)")
left.set_ylabel("L (dBc/Hz)")
left.legend(fontsize=8)
shares = re.findall(r"^  (\S[\w ,/-]*?)\s+([\d.]+) %$", log("pn", "tt").split("Share of the ISF part at 1 MHz by block:")[1]
                    .split("Largest device shares")[0], re.MULTILINE)
if not shares:
    sys.exit("plots: no block shares in pn's log at tt")
right.barh([name for name, _ in shares], [float(value) for _, value in shares])
right.set_xlabel("share of the ISF part at 1 MHz, tt (%)")
save(fig, "phase_noise.png")

# ----------------------------------------------------------------------
# start-up and the I/Q waveforms at tt
# ----------------------------------------------------------------------
runs = sorted((args.spec / "startup").glob("tt*/startup.txt"))
if not runs:
    sys.exit(f"plots: no startup.txt under {args.spec / 'startup'}")
data = wave.read(runs[0])
t = data["time"] * 1e9
lo_i, lo_q = data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"]
fig, (left, right) = plt.subplots(1, 2, figsize=(10, 3.2))
left.plot(t, lo_i, lw=0.5, label="I")
left.plot(t, lo_q, lw=0.5, label="Q")
left.plot(t, data["v(en)"], "k", lw=1, label="EN")
left.set_xlim(0, 40)
left.set_xlabel("time (ns)")
left.set_ylabel("V")
left.legend(fontsize=8)
late = t > t[-1] - 2
right.plot(t[late] - t[late][0], lo_i[late], label="I")
right.plot(t[late] - t[late][0], lo_q[late], label="Q")
right.set_xlabel(f"time after {t[late][0]:.0f} ns (ns)")
right.legend(fontsize=8)
save(fig, "startup.png")

# ----------------------------------------------------------------------
# pushing against VDD, and against the ripple's frequency at tt
# ----------------------------------------------------------------------
fig, (left, right) = plt.subplots(1, 2, figsize=(10, 3.2))
for corner in CORNERS:
    points = re.findall(r"^VDD ([\d.]+) V: settled [\d.]+ ns after EN, ([\d.]+) GHz$", log("push", corner), re.MULTILINE)
    vdd = np.array([float(v) for v, _ in points])
    f = np.array([float(f) for _, f in points])
    left.plot(vdd, (f - f.mean()) * 1e3, "o-", ms=3, label=corner)
left.set_xlabel("VDD (V)")
left.set_ylabel("f - mean (MHz)")
left.legend(fontsize=8)
text = log("model", "tt")
ks, kd, fc = (figure(text, name) * 1e6 for name in ("ks_mhz_per_v", "kd_mhz_per_v", "fc_mhz"))
freqs = np.logspace(6, 8.3, 100)
right.loglog(freqs / 1e6, np.abs(model.response(ks, kd, fc, freqs)) / 1e6, label="model")
sines = re.findall(r"^  ripple ([\d.]+) MHz: transistors ([\d.]+) MHz/V", text, re.MULTILINE)
right.loglog([float(f) for f, _ in sines], [float(h) for _, h in sines], "o", label="transistors, sine")
right.loglog([16], [figure(text, "ripple_mhz_per_v")], "s", label="transistors, 16 MHz square")
right.set_xlabel("ripple frequency (MHz)")
right.set_ylabel("|df/dVDD| (MHz/V)")
right.legend(fontsize=8)
save(fig, "pushing.png")
