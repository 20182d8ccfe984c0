# ----------------------------------------------------------------------
# osc_post.py  figures of the osc bench
# ----------------------------------------------------------------------
import os

from nesqo import figures, measure, wave

START, STOP = 60e-9, 80e-9

data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], "osc.txt"))
t = data["time"]
lo_i = data["v(ip)"] - data["v(in)"]
lo_q = data["v(qp)"] - data["v(qn)"]
window = (t >= START) & (t <= STOP)

# frequency, swing and phase
f = measure.frequency(t, lo_i, START, STOP)
vpp = min(measure.peak_to_peak(t, lo_i, START, STOP), measure.peak_to_peak(t, lo_q, START, STOP))
lead = measure.q_lead_deg(t, lo_i, lo_q, START, STOP)
low = min(data[pin][window].min() for pin in ("v(ip)", "v(in)", "v(qp)", "v(qn)"))

# mixer steering, from the drops across equal loads
vddm = data["v(vddm)"][window]
pins = {"xmix_i": ("v(ip)", "v(in)"), "xmix_q": ("v(qp)", "v(qn)")}
steer = min(
    figures.steer_pct(
        data[plus][window] - data[minus][window],
        vddm - data[f"v({mixer}.{pair}_p)"][window],
        vddm - data[f"v({mixer}.{pair}_n)"][window],
    )
    for mixer, (plus, minus) in pins.items()
    for pair in ("da", "db")
)

print(f"f_ghz = {f / 1e9:.5f}")
print(f"lo_vpp = {vpp:.4f}")
print(f"q_lead_deg = {lead:.3f}")
print(f"lo_low_v = {low:.4f}")
print(f"steer_pct = {steer:.2f}")
