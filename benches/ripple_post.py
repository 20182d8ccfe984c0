# ----------------------------------------------------------------------
# ripple_post.py  figures of the ripple bench
# ----------------------------------------------------------------------
import os

from nesqo import figures, wave

RIPPLE_HZ = 16e6
FUNDAMENTAL_V = 4 / 3.141592653589793 * 0.01
START, STOP = 30e-9, 155e-9

data = wave.read(os.path.join(os.environ["SIGNOFF_DIR"], "ripple.txt"))
deviation = figures.fm_deviation_hz(data["time"], data["v(ip)"] - data["v(in)"], RIPPLE_HZ, START, STOP)

print(f"deviation_khz = {deviation / 1e3:.2f}")
print(f"mhz_per_v = {deviation / FUNDAMENTAL_V / 1e6:.3f}")
print(f"spur_dbc = {figures.spur_dbc(deviation, RIPPLE_HZ):.2f}")
