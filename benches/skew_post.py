# ----------------------------------------------------------------------
# skew_post.py  figures of the skew bench
# ----------------------------------------------------------------------
import os

from nesqo import measure, wave

SKEW_PCT = 0.1
EN_EDGE = 1e-9
STOP = 80e-9
FINAL = 15e-9

data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], "skew.txt"))
t = data["time"]
lo_i = data["v(ip)"] - data["v(in)"]
lo_q = data["v(qp)"] - data["v(qn)"]

settled = max(measure.settle_time(t, lo, EN_EDGE, STOP - FINAL) for lo in (lo_i, lo_q))
lead = measure.q_lead_deg(t, lo_i, lo_q, STOP - FINAL, STOP)

print(f"settle_ns = {(settled - EN_EDGE) * 1e9:.2f}")
print(f"phase_err_deg = {abs(lead - 90.0):.3f}")
print(f"deg_per_pct = {(lead - 90.0) / SKEW_PCT:.2f}")
