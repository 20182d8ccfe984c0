# ----------------------------------------------------------------------
# startup_edge_post.py  figures of the startup_edge bench
# ----------------------------------------------------------------------
import os

from nesqo import measure, wave

EN_EDGE = 2e-9
STOP = 125e-9
SETTINGS = {7: 1.6, 0: 0.2}

results = {}
for band, vtune in SETTINGS.items():
    data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], f"startup_b{band}"))
    results[band] = measure.startup(data["time"], data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"],
                                    EN_EDGE, STOP)
    print(f"band {band}, VTUNE {vtune} V: settled {results[band]['settle_ns']:.2f} ns, "
          f"t90 {results[band]['t90_ns']:.3f} ns, Q leads by {results[band]['q_lead_deg']:.3f} deg")

# worst of the two settings
t90 = max(figures["t90_ns"] for figures in results.values())
lead = max((figures["q_lead_deg"] for figures in results.values()), key=lambda value: abs(value - 90.0))
print(f"t90_ns = {t90:.3f}")
print(f"q_lead_deg = {lead:.3f}")
