# ----------------------------------------------------------------------
# cosim.py  control logic in Icarus switching the band of the IP
# ----------------------------------------------------------------------
import re
import shutil
import subprocess

from nesqo import MeasurementError, measure, sim, wave

VTUNE = 0.9
BAND_RESET = 4
BAND_AFTER = 3
MAX_STEP = 4e-12
WINDOW = 10e-9

# Times of the logic's inputs in s. ready needs four clock edges after EN,
# so the run goes on to the fourth edge, and the band change is registered
# on the second, once the start-up has settled.
RESET_RELEASE = 0.5e-9
EN_REQUEST = 0.7e-9
FIRST_EDGE = 2e-9
PERIOD = 1 / 16e6
BAND_IN_EDGE = 30e-9
STOP = FIRST_EDGE + 3 * PERIOD + 1e-9

SOURCES = ("benches/nesqo_ctrl_cosim.sv", "rtl/nesqo_ctrl.sv")
TOP = "nesqo_ctrl_cosim"
VVP = "nesqo_ctrl.vvp"
VECTORS = ["v(ip)", "v(in)", "v(clk)", "v(en)", "v(b2)", "v(b1)", "v(b0)", "v(ready)"]

# ngspice exits 0 when d_cosim or vvp fails, and the logic's outputs then stay at 0
COSIM_FAILURE = re.compile(
    r"unable to open input file|mismatched XSPICE/co-simulator|d_cosim failed|Icarus shim|"
    r"time reversal|impossible delay|event is in the past|time is behind vtime",
    re.IGNORECASE)

corner = sim.Corner.from_env()

# logic compiled into the run folder
if shutil.which("iverilog") is None:
    raise sim.SimulationError("iverilog is not on PATH")
compiled = subprocess.run(
    ["iverilog", "-g2012", "-o", VVP, "-s", TOP] + [str(sim.ROOT / name) for name in SOURCES],
    cwd=corner.folder, capture_output=True, text=True)
(corner.folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
if compiled.returncode != 0 or not (corner.folder / VVP).is_file():
    raise sim.SimulationError(f"iverilog exit {compiled.returncode}:\n{compiled.stderr}")

# whole circuit with the logic on its pins
old = sim.band_bits(BAND_RESET)
new = sim.band_bits(BAND_AFTER)
params = {"vtune": VTUNE, "trst": RESET_RELEASE, "ten": EN_REQUEST, "tclk": FIRST_EDGE, "tper": PERIOD,
          "tband": BAND_IN_EDGE,
          **{f"old{bit}": old[f"b{bit}"] for bit in range(3)},
          **{f"new{bit}": new[f"b{bit}"] for bit in range(3)}}
includes = [corner.header, corner.netlist] + [sim.ROOT / name for name in sim.CIRCUIT] + [sim.ROOT / "benches/cosim.spice"]

# XSPICE lowers trtol to 1 for the whole circuit once an A device is
# present, and xtrtol keeps the default of the other benches. The steps
# next to the clock's corners come down to 1e-21 s, so times are written
# with 17 digits, or some would repeat.
path = sim.write_deck(
    corner.folder / "cosim.sp", f"nesqo cosim: logic moves band {BAND_RESET} to {BAND_AFTER} at VTUNE {VTUNE} V",
    includes, params, [],
    ["set xtrtol=7", "save " + " ".join(VECTORS),
     f"tran {sim.number(MAX_STEP / 2)} {sim.number(STOP)} 0 {sim.number(MAX_STEP)}"]
    + sim.wrdata("cosim.txt", VECTORS, digits=17))
log = sim.run(path, expect=("cosim.txt",))
failure = COSIM_FAILURE.search(log)
if failure:
    raise sim.SimulationError(f"ngspice {path.name}: the logic's co-simulation says {failure.group(0)!r}")

data = wave.read(corner.folder / "cosim.txt")
t = data["time"]
lo = data["v(ip)"] - data["v(in)"]
band_pins = [data[f"v(b{bit})"] for bit in (2, 1, 0)]
half = corner.vdd / 2

# EN at the pin and the clock edge that registers band_in
en_edges = measure.crossings(t, data["v(en)"], half)
if en_edges.size != 1:
    raise MeasurementError(f"cosim: EN rose {en_edges.size} times, expected once")
en_edge = en_edges[0]
clock_edges = measure.crossings(t, data["v(clk)"], half)
later = clock_edges[clock_edges > BAND_IN_EDGE]
if later.size == 0:
    raise MeasurementError(f"cosim: no clock edge after band_in changed at {BAND_IN_EDGE * 1e9:g} ns")
edge = later[0]

# band on the pins before the edge and at the end
band_before = measure.code(t, band_pins, edge - 1e-9, corner.vdd)
band_after = measure.code(t, band_pins, t[-1], corner.vdd)
moved = [crossing for pin in band_pins for rising in (True, False)
         for crossing in measure.crossings(t, pin, half, rising) if crossing > en_edge]
if band_before != BAND_RESET:
    raise MeasurementError(f"cosim: band {band_before} after reset, expected {BAND_RESET}")
if band_after != BAND_AFTER or not moved:
    raise MeasurementError(f"cosim: the logic left the band at {band_after}, band_in asked for {BAND_AFTER}")
if min(moved) < edge:
    raise MeasurementError(f"cosim: the band pins moved at {min(moved) * 1e9:.2f} ns, before the clock edge "
                           f"at {edge * 1e9:.2f} ns")

# frequency before the edge, and settling after it
settled, first, last = measure.settled_window(t, lo, en_edge, edge, WINDOW)
f_before = measure.frequency(t, lo, first, last)
print(f"start-up settled {(settled - en_edge) * 1e9:.1f} ns after EN")
settled, first, last = measure.settled_window(t, lo, edge, t[-1], WINDOW)
f_after = measure.frequency(t, lo, first, last)
print(f"band registered on the clock edge at {edge * 1e9:.2f} ns, band pins moved at {min(moved) * 1e9:.2f} ns")

# ready at the end of the run
ready = measure.code(t, [data["v(ready)"]], t[-1], corner.vdd)
ready_edges = measure.crossings(t, data["v(ready)"], half)

print(f"band_before = {band_before}")
print(f"band_after = {band_after}")
print(f"f_before_ghz = {f_before / 1e9:.5f}")
print(f"f_after_ghz = {f_after / 1e9:.5f}")
print(f"settle_ns = {(settled - edge) * 1e9:.2f}")
print(f"ready = {ready}")
if ready != 1 or ready_edges.size != 1:
    raise MeasurementError(f"cosim: ready is {ready} at {t[-1] * 1e9:.1f} ns after {ready_edges.size} rising edges, "
                           "expected one rise after start-up")
print(f"ready_ns = {(ready_edges[0] - en_edge) * 1e9:.2f}")
