# ----------------------------------------------------------------------
# startup_post.py  figures of the startup bench
# ----------------------------------------------------------------------
import os

from nesqo import measure, wave

EN_EDGE = 2e-9
SEQUENCE_AT = EN_EDGE + 100e-9
STOP = 125e-9
FINAL = 20e-9

data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"))
t = data["time"]
lo_i = data["v(ip)"] - data["v(in)"]
lo_q = data["v(qp)"] - data["v(qn)"]

# settled amplitude and frequency before the final window
settled = max(measure.settle_time(t, lo, EN_EDGE, STOP - FINAL) for lo in (lo_i, lo_q))
final_start = STOP - FINAL
period = 1.0 / measure.frequency(t, lo_i, final_start, STOP)

# EN pin to 90 % amplitude, the later of I and Q
t90 = max(measure.t90(t, lo, period, EN_EDGE, final_start, STOP) for lo in (lo_i, lo_q))

# Q against I, five cycles each side of 100 ns after EN, then settled
lead = measure.q_lead_deg(t, lo_i, lo_q, SEQUENCE_AT - 5 * period, SEQUENCE_AT + 5 * period)
error = measure.phase_error_deg(t, lo_i, lo_q, final_start, STOP)

print(f"settle_ns = {(settled - EN_EDGE) * 1e9:.2f}")
print(f"t90_ns = {t90 * 1e9:.3f}")
print(f"q_lead_deg = {lead:.3f}")
print(f"phase_err_deg = {error:.3f}")
