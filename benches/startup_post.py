# ----------------------------------------------------------------------
# startup_post.py  figures of the startup bench
# ----------------------------------------------------------------------
import os

from nesqo import measure, wave

EN_EDGE = 2e-9
STOP = 125e-9

data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"))
figures = measure.startup(data["time"], data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"],
                          EN_EDGE, STOP)

print(f"settle_ns = {figures['settle_ns']:.2f}")
print(f"t90_ns = {figures['t90_ns']:.3f}")
print(f"q_lead_deg = {figures['q_lead_deg']:.3f}")
print(f"phase_err_deg = {figures['phase_err_deg']:.3f}")
