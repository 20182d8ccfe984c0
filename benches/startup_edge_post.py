# ----------------------------------------------------------------------
# startup_edge_post.py  figures of the startup_edge bench
# ----------------------------------------------------------------------
import os

from nesqo import measure, wave

EN_EDGE = 2e-9
SEQUENCE_AT = EN_EDGE + 100e-9
STOP = 125e-9
FINAL = 20e-9
BANDS = {7: 1.6, 0: 0.2}

results = {}
for band, vtune in BANDS.items():
    data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], f"startup_b{band}"))
    t = data["time"]
    lo_i = data["v(ip)"] - data["v(in)"]
    lo_q = data["v(qp)"] - data["v(qn)"]

    settled = max(measure.settle_time(t, lo, EN_EDGE, STOP - FINAL) for lo in (lo_i, lo_q))
    final_start = STOP - FINAL
    period = 1.0 / measure.frequency(t, lo_i, final_start, STOP)
    t90 = max(measure.t90(t, lo, period, EN_EDGE, final_start, STOP) for lo in (lo_i, lo_q))
    lead = measure.q_lead_deg(t, lo_i, lo_q, SEQUENCE_AT - 5 * period, SEQUENCE_AT + 5 * period)
    results[band] = (t90, lead)
    print(f"band {band}, VTUNE {vtune} V: settled {(settled - EN_EDGE) * 1e9:.2f} ns, "
          f"t90 {t90 * 1e9:.3f} ns, Q leads by {lead:.3f} deg")

# worst of the two settings
t90 = max(value for value, _ in results.values())
lead = max((lead for _, lead in results.values()), key=lambda value: abs(value - 90.0))
print(f"t90_ns = {t90 * 1e9:.3f}")
print(f"q_lead_deg = {lead:.3f}")
