# ----------------------------------------------------------------------
# sim.py  ngspice decks, runs and band search for command benches
# ----------------------------------------------------------------------
import math
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nesqo import MeasurementError, measure, wave

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ("spice/ind_q10.spice", "spice/mixer_lo.spice", "spice/nesqo.spice")
PINS = "benches/pins.spice"
OUTPUT_PINS = ("ip", "in")
QUADRATURE_PINS = ("qp", "qn")

BANDS = 8
EN_EDGE = 1e-9
BAND_STEP = 0.021
VTUNE_RANGE = (0.2, 1.6)

# ngspice often exits 0 after a failed analysis, so its output is read too
_FAILURE = re.compile(
    r"^\s*error\b|\berror:|aborted|timestep too small|singular matrix|no convergence|"
    r"could not find|can't find|cannot open|unknown (model|subckt|parameter)|"
    r"no such vector|not found|too many args",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


# ----------------------------------------------------------------------
# corner from the signoff environment
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    seed: int

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ
        keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [key for key in keys if not environ.get(key)]
        if missing:
            raise SimulationError(f"environment lacks {', '.join(missing)} (run the bench through signoff)")
        corner = cls(
            name=environ["SIGNOFF_CORNER"],
            folder=Path(environ["SIGNOFF_DIR"]).resolve(),
            header=Path(environ["SIGNOFF_HEADER"]).resolve(),
            netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
            vdd=float(environ["SIGNOFF_VDD"]),
            temp=float(environ["SIGNOFF_TEMP"]),
            seed=int(environ.get("SIGNOFF_SEED") or 0),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: file not found")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner

    def includes(self, circuit=None):
        """Header, leaf cells, the SPICE levels above them and the pin drive."""
        circuit = CIRCUIT if circuit is None else circuit
        paths = [self.header, self.netlist] + [ROOT / name for name in circuit] + [ROOT / PINS]
        for path in paths:
            if not Path(path).is_file():
                raise SimulationError(f"{path}: file not found")
        return [Path(path).resolve() for path in paths]


# ----------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------

def number(value):
    """A float as ngspice reads it, with enough digits for picosecond times."""
    return f"{value:.12g}"


def deck(title, includes=(), params=None, lines=(), control=()):
    """Text of a deck: title, includes, .param line, element lines and a control block."""
    if not title.strip() or "\n" in title:
        raise ValueError(f"deck title must be one non-empty line, got {title!r}")
    text = [title.strip()]
    text += [f".include {path}" for path in includes]
    if params:
        text.append(".param " + " ".join(f"{name}={value if isinstance(value, str) else number(value)}"
                                         for name, value in params.items()))
    text += list(lines)
    text += [".control", "set num_threads=1"] + list(control) + [".endc", ".end"]
    return "\n".join(text) + "\n"


def write_deck(path, title, includes=(), params=None, lines=(), control=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(title, includes, params, lines, control))
    return path


def wrdata(path, vectors, digits=12):
    """Control lines that write vectors with one time column and a header."""
    return ["set wr_singlescale", "set wr_vecnames", f"set numdgt={digits}",
            f"wrdata {path} " + " ".join(vectors)]


def _pwl_pairs(points):
    pairs = [f"{number(time)} {number(value)}" for time, value in points]
    if len(pairs) < 2:
        raise ValueError("a PWL source needs at least two points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")
    return pairs


def pwl(points):
    """PWL source text from (time, value) pairs, folded onto continuation lines."""
    pairs = _pwl_pairs(points)
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def alter_pwl(source, points):
    """Control line that gives a PWL source new (time, value) pairs."""
    return f"alter @{source}[pwl] = [ " + " ".join(_pwl_pairs(points)) + " ]"


def band_bits(band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ValueError(f"band must be an integer 0..{BANDS - 1}, got {band!r}")
    return {f"b{bit}": (int(band) >> bit) & 1 for bit in range(3)}


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def _check(deck_path, code, output, expect):
    match = _FAILURE.search(output)
    if code != 0 or match:
        reason = f"exit {code}" if code != 0 else f"output says {match.group(0).strip()!r}"
        lines = [line for line in output.splitlines() if line.strip() and "Reference value" not in line]
        raise SimulationError(f"ngspice {deck_path.name}: {reason}\n" + "\n".join(lines[-15:]))
    for name in expect:
        path = deck_path.parent / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"ngspice {deck_path.name}: wrote no {name}")


def check(deck_path, expect=()):
    """Read the .log of a finished run as run() does, and raise on failure."""
    deck_path = Path(deck_path).resolve()
    log = deck_path.with_suffix(".log")
    if not log.is_file():
        raise SimulationError(f"ngspice {deck_path.name}: no log, so the deck never ran")
    _check(deck_path, 0, log.read_text(errors="replace"), expect)


def _start(deck_path):
    deck_path = Path(deck_path).resolve()
    log = open(deck_path.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                               stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return deck_path, log, process


def _finish(deck_path, log, process, expect):
    code = process.wait()
    log.close()
    _check(deck_path, code, deck_path.with_suffix(".log").read_text(errors="replace"), expect)


def run(deck_path, expect=()):
    """Run one deck in batch mode in its own folder; raise SimulationError on failure.

    The output goes to the deck's .log; expect names files the run must write.
    """
    started = _start(deck_path)
    _finish(*started, expect)
    return started[0].with_suffix(".log").read_text(errors="replace")


@dataclass
class Job:
    """Decks run one after another in one ngspice slot.

    A step is a deck path, or a callable returning one, called when the
    step starts, so that a step can be written from the results of the
    steps before it. expect names files that the last step must write.
    """
    steps: list
    expect: tuple = ()


def run_all(jobs, processes=1, poll_seconds=0.2):
    """Run jobs with at most `processes` ngspice runs at once.

    Every job is run to its end even when another fails; then the first
    failure is raised.
    """
    if processes < 1:
        raise ValueError("processes must be at least 1")
    queue = [Job(list(job.steps), tuple(job.expect)) if isinstance(job, Job) else Job([job]) for job in jobs]
    running = []
    failures = []
    while queue or running:
        while queue and len(running) < processes:
            job = queue.pop(0)
            _launch(job, running, failures)
        time.sleep(poll_seconds)
        for entry in list(running):
            job, started = entry
            if started[2].poll() is None:
                continue
            running.remove(entry)
            try:
                _finish(*started, job.expect if not job.steps else ())
            except SimulationError as error:
                failures.append(error)
                continue
            if job.steps:
                _launch(job, running, failures)
    if failures:
        raise failures[0]


def _launch(job, running, failures):
    step = job.steps.pop(0)
    try:
        path = step() if callable(step) else step
        running.append((job, _start(path)))
    except (SimulationError, MeasurementError, OSError) as error:
        failures.append(error if isinstance(error, SimulationError) else SimulationError(str(error)))


# ----------------------------------------------------------------------
# ngspice text output
# ----------------------------------------------------------------------

_TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


def read_print(path):
    """Values of a file written by `print ... > file` from a one-point plot, by lower-cased name."""
    values = {}
    for line_number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasurementError(f"{path}: line {line_number} is not 'name = value': {line.strip()!r}")
        try:
            values[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}: line {line_number} has no number: {line.strip()!r}") from None
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_listing(path):
    """Nodes of each element in the output of `listing e`, by flattened name.

    Resistors, capacitors, inductors, diodes and independent sources have
    two nodes, MOS devices four (d g s b); other elements are left out.
    """
    elements = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        head, colon, card = line.partition(" : ")
        if not colon or not head.strip().isdigit():
            continue
        words = card.split()
        if not words or words[0].startswith((".", "*", "+")):
            continue
        count = _TERMINALS.get(words[0][0].lower())
        if count is None or len(words) <= count:
            continue
        elements[words[0].lower()] = [node.lower() for node in words[1:count + 1]]
    if not elements:
        raise MeasurementError(f"{path}: no elements in the listing")
    return elements


def read_ac(path):
    """Frequencies and complex vectors of a wrdata file of an AC plot.

    Returns (frequency, {name: complex array}); wrdata writes the real and
    imaginary parts of each vector in two columns under one name.
    """
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no AC data")
    names = lines[0].lower().split()
    if not names or names[0] != "frequency" or len(names) % 2 != 1:
        raise MeasurementError(f"{path}: header {lines[0].strip()!r} is not frequency and pairs of columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: data is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise MeasurementError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} names")
    vectors = {}
    for k in range(1, len(names), 2):
        if names[k] != names[k + 1]:
            raise MeasurementError(f"{path}: columns {names[k]} and {names[k + 1]} are not one complex vector")
        vectors[names[k]] = data[:, k] + 1j * data[:, k + 1]
    return data[:, 0], vectors


# ----------------------------------------------------------------------
# frequency runs
# ----------------------------------------------------------------------

def run_name(band, vtune):
    return f"f_b{band}_v{vtune:.4f}".replace(".", "p")


def settle_time_of(folder, band, vtune, stop=None):
    """Settle time in s of the frequency run at (band, vtune) in folder."""
    data = wave.read(Path(folder) / f"{run_name(band, vtune)}.txt")
    lo = data[f"v({OUTPUT_PINS[0]})"] - data[f"v({OUTPUT_PINS[1]})"]
    return measure.settle_time(data["time"], lo, EN_EDGE, data["time"][-1] if stop is None else stop)


# The first stop is shorter where every frequency run settles early. The settle
# time after EN, plus the 10 ns test and the window, came to at most 37.2 ns at
# tt, 31.1 ns at ff_cold and 44.9 ns at ss_hot over tune's 24 points (clean-clone
# run of 3fb3db9). A run cut short gives the same figure to the last bit, as the
# window lies at the same time (a tt point at 35, 40 and 45 ns).
STOPS = (45e-9, 90e-9)
FIRST_STOPS = {"tt": 40e-9, "ff_cold": 35e-9}


def frequency_stops(corner_name):
    """Stops of a frequency run at the corner, each run again to the next if it has not settled."""
    first = FIRST_STOPS.get(corner_name)
    return STOPS if first is None else (first,) + STOPS


def oscillator_frequencies(corner, folder, points, stops=None, window=5e-9, circuit=None, quadrature=False):
    """Frequency in Hz at each (band, vtune), from a transient of the whole circuit.

    EN rises at 1 ns, and f is taken from v(ip) - v(in) over `window` right
    after the settle test. A run that has not settled is run again to the
    next of `stops` (by default those of the corner), and fails after the last.
    With quadrature set, each result is (frequency, Q lead in degrees), the
    lead read over the last `window` of the run.
    """
    folder = Path(folder)
    stops = frequency_stops(corner.name) if stops is None else tuple(stops)
    if not stops or any(later <= earlier for earlier, later in zip(stops, stops[1:])):
        raise ValueError(f"stops must increase, got {stops!r}")
    pins = OUTPUT_PINS + (QUADRATURE_PINS if quadrature else ())
    result = {}
    leads = {}
    waiting = list(points)
    for stop in stops:
        jobs = []
        for band, vtune in waiting:
            name = run_name(band, vtune)
            params = {"ten": EN_EDGE, **band_bits(band), "vtune": vtune, "sig": 0}
            path = write_deck(
                folder / f"{name}.sp", f"nesqo frequency at band {band}, VTUNE {vtune:.4f} V",
                corner.includes(circuit), params, ["vvt vt_drv 0 {vtune}"],
                ["save " + " ".join(f"v({pin})" for pin in pins),
                 f"tran 2p {number(stop)} 0 4p"]
                + wrdata(f"{name}.txt", [f"v({pin})" for pin in pins]))
            jobs.append(Job([path], (f"{name}.txt",)))
        run_all(jobs)

        unsettled = []
        for band, vtune in waiting:
            data = wave.read(folder / f"{run_name(band, vtune)}.txt")
            lo = data[f"v({OUTPUT_PINS[0]})"] - data[f"v({OUTPUT_PINS[1]})"]
            try:
                settled, first, last = measure.settled_window(data["time"], lo, EN_EDGE, stop, window)
            except MeasurementError:
                if stop == stops[-1]:
                    raise
                unsettled.append((band, vtune))
                continue
            result[(band, vtune)] = measure.frequency(data["time"], lo, first, last)
            text = (f"band {band}, VTUNE {vtune:.4f} V: settled {(settled - EN_EDGE) * 1e9:.1f} ns after EN, "
                    f"{result[(band, vtune)] / 1e9:.5f} GHz")
            if quadrature:
                lq = data[f"v({QUADRATURE_PINS[0]})"] - data[f"v({QUADRATURE_PINS[1]})"]
                leads[(band, vtune)] = measure.q_lead_deg(data["time"], lo, lq, stop - window, stop)
                text += f", Q leads by {leads[(band, vtune)]:.2f} deg"
            print(text)
        waiting = unsettled
        if not waiting:
            break
    if quadrature:
        return [(result[point], leads[point]) for point in points]
    return [result[point] for point in points]


# ----------------------------------------------------------------------
# band and VTUNE search
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    band: int
    vtune: float
    frequency: float
    rounds: int
    runs: int = 0


# Search starts: band, VTUNE and local df/dVTUNE in Hz/V at the 2.44 GHz setting
# of the extracted core, the settings from pn at each corner (signoff sim at
# 068e45a) and the slopes from the last two runs of push's search (signoff sim
# at b2cd0f8). Each band is the one that a search from the
# ends of band 4's VTUNE range finds. At ss_cold band 0 also reaches 2.44 GHz,
# at 1.27 V on the flat top of the C-V with a quarter of the slope, and is not
# used. A corner not listed starts mid-range with the mean slope of a band.
STARTS = {
    "tt":      (2, 0.8026, -231e6),
    "ss_hot":  (1, 0.7649, -243e6),
    "ss_cold": (1, 0.8892, -296e6),
    "ff_cold": (4, 0.7330, -173e6),
}
DEFAULT_START = (4, 0.9, -100e6)
QUICK_RUNS = 6


def search_start(corner_name):
    """Keyword arguments of find_setting that start from the corner's own setting."""
    band, vtune, slope = STARTS.get(corner_name, DEFAULT_START)
    return {"band": band, "vtune": vtune, "slope": slope}


def find_setting(simulate, target=2.44e9, band=4, vtune=0.9, slope=None, tolerance=2e6, rounds=12,
                 quick=QUICK_RUNS):
    """Band and VTUNE that give the target frequency within tolerance.

    simulate takes a list of at most two (band, vtune) points, which can run at once, and returns
    their frequencies in Hz. A higher band code lowers f, and f falls as VTUNE rises.

    The search first steps from the start one run at a time: Newton with `slope` (Hz/V) from a
    single point, secant once a band holds two, a jump of whole bands of about BAND_STEP when
    the VTUNE range cannot reach the target, and regula falsi with the Illinois halving once
    two runs of a band lie on either side of it. From a start near the setting that takes two
    or three runs. After `quick` runs without a bracket, or a slope that is not negative, it
    falls back to the ends of each band's VTUNE range, which needs no slope, because the
    varactor is nearly flat near both ends of VTUNE at some corners. The search makes at most
    `rounds` calls of simulate, and prints how many runs it used.
    """
    low, high = VTUNE_RANGE
    if not low <= vtune <= high:
        raise ValueError(f"vtune {vtune} outside {VTUNE_RANGE}")
    band_bits(band)
    slope = DEFAULT_START[2] if slope is None else slope
    if not (math.isfinite(slope) and slope < 0):
        raise ValueError(f"slope must be negative, got {slope!r}")
    known = {}
    calls = 0

    def measure_points(points):
        nonlocal calls
        points = [point for point in dict.fromkeys(points) if point not in known]
        if not points:
            return
        if calls == rounds:
            raise MeasurementError(f"find_setting: no setting within {tolerance / 1e6:g} MHz of "
                                   f"{target / 1e9:g} GHz after {rounds} rounds of runs")
        calls += 1
        for point, frequency in zip(points, simulate(points)):
            if not (math.isfinite(frequency) and frequency > 0):
                raise MeasurementError(f"find_setting: frequency {frequency!r} at band {point[0]}, VTUNE {point[1]} V")
            known[point] = frequency

    def close(points):
        found = [(abs(known[point] - target), point) for point in points if abs(known[point] - target) <= tolerance]
        if not found:
            return None
        (band, vtune) = min(found)[1]
        print(f"find_setting: band {band}, VTUNE {vtune:.4f} V, {known[(band, vtune)] / 1e9:.5f} GHz "
              f"after {_count(len(known), 'run')} in {_count(calls, 'round')}")
        return Setting(band, vtune, known[(band, vtune)], calls, len(known))

    def bracket(band):
        """Neighbouring runs of a band on either side of the target, nearest the target first."""
        runs = sorted((vtune, known[(b, vtune)] - target) for b, vtune in known if b == band)
        pairs = [(left, right) for left, right in zip(runs, runs[1:]) if (left[1] > 0) != (right[1] > 0)]
        return min(pairs, key=lambda pair: min(abs(pair[0][1]), abs(pair[1][1])), default=None)

    def regula_falsi(band, left, right):
        kept = None
        while True:
            weight_left = 0.5 if kept == "left" else 1.0
            weight_right = 0.5 if kept == "right" else 1.0
            (v_left, e_left), (v_right, e_right) = left, right
            e_left, e_right = e_left * weight_left, e_right * weight_right
            guess = v_left - e_left * (v_right - v_left) / (e_right - e_left)
            margin = 0.02 * (v_right - v_left)
            guess = round(min(max(guess, v_left + margin), v_right - margin), 4)
            point = (band, guess)
            if point in known:
                raise MeasurementError(f"find_setting: band {band} lost the target between VTUNE {left[0]} and {right[0]} V")
            measure_points([point])
            setting = close([point])
            if setting:
                return setting
            error = known[point] - target
            if (error > 0) == (left[1] > 0):
                left, kept = (guess, error), "right"
            else:
                right, kept = (guess, error), "left"
            if right[0] - left[0] < 1e-3:
                raise MeasurementError(f"find_setting: band {band} lost the target between VTUNE {left[0]} and {right[0]} V")

    # steps from the start
    point = (band, round(vtune, 4))
    while len(known) < quick:
        measure_points([point])
        setting = close([point])
        if setting:
            return setting
        band = point[0]
        pair = bracket(band)
        if pair:
            return regula_falsi(band, *pair)
        point = _next_point(known, band, target, slope)
        if point is None or point in known:
            break
    print(f"find_setting: no bracket after {_count(len(known), 'run')} from the start, so the band ends are run")

    # band whose VTUNE range holds the target
    tried = set()
    while True:
        ends = [(band, low), (band, high)]
        measure_points(ends)
        setting = close(ends)
        if setting:
            return setting
        top, bottom = known[ends[0]], known[ends[1]]
        tried.add(band)
        if min(top, bottom) <= target <= max(top, bottom):
            break
        centre = math.sqrt(top * bottom)
        jump = round(math.log(centre / target) / -math.log(1 - BAND_STEP))
        step = 1 if target < min(top, bottom) else -1
        following = min(max(band + (jump if jump * step > 0 else step), 0), BANDS - 1)
        if following in tried:
            following = band + step
        if not 0 <= following < BANDS or following in tried:
            raise MeasurementError(f"find_setting: {target / 1e9:g} GHz is outside the tuning range "
                                   f"(band {band} spans {min(top, bottom) / 1e9:.4f} to {max(top, bottom) / 1e9:.4f} GHz)")
        band = following

    # regula falsi on VTUNE inside the bracket nearest the target
    return regula_falsi(band, *bracket(band))


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _next_point(known, band, target, slope):
    """Next run of the search from the start, or None.

    A band with two runs takes the secant through them, one with a single run the given slope.
    A jump to another band takes the given slope too, because a secant near a flat end of
    VTUNE says nothing of mid-range. None means the band's runs rise with VTUNE or no band is
    left to jump to.
    """
    low, high = VTUNE_RANGE
    runs = sorted((abs(frequency - target), vtune, frequency) for (b, vtune), frequency in known.items() if b == band)
    _, v_near, f_near = runs[0]
    secant = slope
    if len(runs) > 1:
        _, v_other, f_other = runs[1]
        secant = (f_near - f_other) / (v_near - v_other)
        if not secant < 0:
            return None
    guess = v_near + (target - f_near) / secant
    if low <= guess <= high:
        return band, round(guess, 4)

    # whole bands, each scaling f by about 1 - BAND_STEP, nearest mid-range VTUNE
    direction = 1 if guess > high else -1
    centre = 0.5 * (low + high)
    choices = []
    for other in range(band + direction, BANDS if direction > 0 else -1, direction):
        scale = (1 - BAND_STEP) ** (other - band)
        vtune = v_near + (target / scale - f_near) / slope
        choices.append((max(low - vtune, vtune - high, 0.0), abs(vtune - centre), other, vtune))
    if not choices:
        return None
    _, _, other, vtune = min(choices)
    return other, round(min(max(vtune, low), high), 4)
