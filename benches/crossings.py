# ----------------------------------------------------------------------
# crossings.py  block benches and osc at the range crossings
# ----------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nesqo import sim

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
OUT = ROOT / "build" / "crossings"
CONFIG = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "nesqo.limits.toml"
PROCESSES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|-?nan|-?inf"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
SIGNOFF_FIGURES = re.compile(r"^osc [^:]*: (.*)$", re.MULTILINE)
SIGNOFF_FIGURE = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})")
SIGNOFF_ROW = re.compile(r"^row (\S+), ([^:]*): (.*)$", re.MULTILINE)
MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)", re.MULTILINE | re.IGNORECASE)


# ----------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    base: str
    about: str


# base is the corner of benches/crossings.toml that osc starts from before --at
CROSSINGS = (
    Crossing("tt",           "tt", "nom",  "nom",  27,  1.80, "tt",         "reference, the blocks' own corner"),
    Crossing("ss_hot",       "ss", "high", "high", 85,  1.71, "ss_hot",     "reference, a corner of the limits file"),
    Crossing("ff_cold",      "ff", "low",  "low",  -20, 1.89, "ff_cold",    "reference, a corner of the limits file"),
    Crossing("ss_cold_1v71", "ss", "high", "high", -20, 1.71, "ss_cold",    "slow and cold, low supply"),
    Crossing("ss_cold_1v89", "ss", "high", "high", -20, 1.89, "ss_cold",    "slow and cold, high supply"),
    Crossing("ff_hot_1v71",  "ff", "low",  "low",  85,  1.71, "ff_cold",    "fast and hot, low supply"),
    Crossing("ss_rc_low",    "ss", "low",  "low",  85,  1.71, "ss_rc_low",  "slow devices, low R and C, at ss_hot's 85 C and 1.71 V"),
    Crossing("ff_rc_high",   "ff", "high", "high", -20, 1.89, "ff_rc_high", "fast devices, high R and C, at ff_cold's -20 C and 1.89 V"),
)

# Block aims come from each block's budget, plus the stress limit that
# holds for every device; the rest of each bench's figures are printed only.
AIMS = {
    "pair": {
        "coupling":       (0.3, 0.4,  "effective coupling"),
        "gmrp_quad":      (1.0, None, "loop gain in the locked mode, start condition"),
    },
    "tail": {
        "rout_kohm":      (20, None,  "branch output resistance"),
        "t_en90_ns":      (None, 20,  "EN to 90 % branch current"),
    },
    "buf": {
        "lo_vpp":         (0.8, None, "LO swing at the mixer"),
        "steer_pct":      (95, None,  "mixer steering"),
        "vmax_v":         (None, 1.95, "terminal-pair stress"),
    },
    "var_cv": {
        "min_step_pf":    (0, None,   "C-V monotonic over VTUNE"),
        "q_min":          (30, None,  "varactor Q"),
        "gate_swing_v":   (None, 0.25, "gate swing"),
        "above_well_v":   (None, 0.15, "gate above well, no accumulation"),
        "vmax_v":         (None, 1.95, "terminal-pair stress"),
    },
    "band_cv": {
        "q_switched_min": (30, None,  "closed bit Q"),
        "vmax_v":         (None, 1.95, "terminal-pair stress"),
    },
}


# ----------------------------------------------------------------------
# model header of a block run
# ----------------------------------------------------------------------

def corner_text(crossing, pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    rescap = f"res_{'typical' if crossing.res == 'nom' else crossing.res}__cap_{'typical' if crossing.cap == 'nom' else crossing.cap}"
    if not (combined / "continuous" / f"parameters_fet_{crossing.process}.spice").is_file():
        raise SystemExit(f"no SKY130 models for process {crossing.process} under {combined}")

    # The kit's .lib sections tie res and cap to tt, so the pieces of a
    # section are included one by one, in the kit's own order.
    lines = [f"* {crossing.name}: {crossing.process}, res {crossing.res}, cap {crossing.cap}, "
             f"{crossing.temp:g} C, {crossing.vdd:g} V"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    parts = [f"continuous/parameters_fet_{crossing.process}.spice",
             f"continuous/parameters_res_{crossing.res}.spice",
             f"continuous/parameters_cap_{crossing.cap}.spice"]
    parts += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{crossing.process}.spice",
              f"corners/{crossing.process}/specialized_cells.spice",
              f"rescap/{rescap}.spice",
              f"rescap/{rescap}__lin.spice"]
    lines += [f".include {combined / part}" for part in parts]
    lines += [f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    return "\n".join(lines) + "\n"


def find(name):
    for crossing in CROSSINGS:
        if crossing.name == name:
            return crossing
    raise SystemExit(f"unknown crossing {name}; known: {', '.join(c.name for c in CROSSINGS)}")


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

@dataclass
class Result:
    bench: str
    crossing: Crossing
    figures: dict
    error: str = ""
    rows: tuple = ()


def figures_in(text, skip=()):
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in skip:
            found[name] = float(value)
    return found


def run_block(bench, crossing, pdk_root):
    folder = OUT / f"{crossing.name}_{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_text(crossing, pdk_root))

    # The deck stays in benches/blocks; ngspice finds its ../../build
    # includes from the deck's folder because the run folder is deeper.
    # Model warnings on stderr split printed lines when both streams share
    # one file, so they are kept apart.
    log = folder / f"{bench}.log"
    warnings = folder / f"{bench}_stderr.log"
    with open(log, "w") as output, open(warnings, "w") as errors:
        code = subprocess.run(["ngspice", "-b", str(BLOCKS / f"{bench}.sp")], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=output, stderr=errors).returncode
    text = log.read_text(errors="replace")

    # meas lines print the steps on the way to a figure, so they are left out
    steps = set(MEASURE.findall((BLOCKS / f"{bench}.sp").read_text()))
    try:
        if code != 0:
            raise sim.SimulationError(f"ngspice exit {code}")
        sim.check(folder / f"{bench}.sp")
        sim.check(folder / f"{bench}_stderr.sp")
    except sim.SimulationError as error:
        return Result(bench, crossing, figures_in(text, steps),
                      str(error).splitlines()[0] + f" (see {log.relative_to(ROOT)})")
    return Result(bench, crossing, figures_in(text, steps))


def run_osc(crossing):
    folder = OUT / f"{crossing.name}_osc"
    command = ["signoff", "sim", CONFIG, "osc", "--corner", crossing.base,
               "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}",
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    log = OUT / f"{crossing.name}_osc.log"
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    steps = set(MEASURE.findall((ROOT / "benches" / "osc.sp").read_text()))
    found = {}
    for line in SIGNOFF_FIGURES.findall(done.stdout):
        found.update((name, float(value)) for name, value in SIGNOFF_FIGURE.findall(line) if name not in steps)
    rows = tuple(SIGNOFF_ROW.findall(done.stdout))
    if not found or not rows:
        return Result("osc", crossing, found, f"signoff sim printed no figure or row (see {log.relative_to(ROOT)})", rows)
    return Result("osc", crossing, found, rows=rows)


# ----------------------------------------------------------------------
# judging and the table
# ----------------------------------------------------------------------

def typical_rows():
    limits = tomllib.loads(LIMITS.read_text())
    return {row["name"] for row in limits.get("spec", []) if "corners" in row}


def verdict(value, low, high):
    if math.isnan(value):
        return "fail"
    if low is not None and value < low:
        return "fail"
    if high is not None and value > high:
        return "fail"
    return "pass"


def bounds(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


HEAD = ("bench", "crossing", "figure", "value", "aim", "status", "about")


def table(results, aims):
    rows = []
    typical = typical_rows()
    for result in results:
        bench_aims = aims.get(result.bench, {})
        if result.error:
            rows.append((result.bench, result.crossing.name, "run", "-", "-", "fail", result.error))
        for name, value in result.figures.items():
            low, high, about = bench_aims.get(name, (None, None, ""))
            judged = about != ""
            status = verdict(value, low, high) if judged else "-"
            rows.append((result.bench, result.crossing.name, name, f"{value:.5g}",
                         bounds(low, high) if judged else "-", status, about))

        # signoff's own verdict on each row it read; --corner sets aside the
        # corners of a tt-only row, so such a row is shown but not counted
        for name, status, words in result.rows:
            if name in typical and result.crossing.name != "tt":
                rows.append((result.bench, result.crossing.name, f"row {name}", "-", "-", "-",
                             f"tt-only row, signoff says: {status}: {words}"))
            else:
                rows.append((result.bench, result.crossing.name, f"row {name}", "-", "-",
                             "pass" if status.startswith("met") else "fail", f"signoff says: {status}: {words}"))
    widths = [max(len(str(row[k])) for row in rows + [HEAD]) for k in range(len(HEAD))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [HEAD] + rows]
    return "\n".join(lines) + "\n", rows


def legend(crossings):
    width = max(len(crossing.name) for crossing in crossings)
    return "".join(f"{crossing.name.ljust(width)}  {crossing.process}, res and cap {crossing.res}, "
                   f"{crossing.temp:g} C, {crossing.vdd:g} V: {crossing.about}\n" for crossing in crossings)


def run(names, benches):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    crossings = [find(name) for name in names] if names else list(CROSSINGS)
    blocks = [bench for bench in benches if bench != "osc"]
    jobs = [(bench, crossing) for crossing in crossings for bench in blocks]
    if "osc" in benches:
        jobs += [("osc", crossing) for crossing in crossings]

    # one ngspice per job, two jobs at a time
    def one(job):
        bench, crossing = job
        result = run_osc(crossing) if bench == "osc" else run_block(bench, crossing, pdk_root)
        print(f"{bench} at {crossing.name}: {'failed, ' + result.error if result.error else 'done'}", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(one, jobs))

    text, rows = table(results, AIMS)
    text = legend(crossings) + "\n" + text
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.txt").write_text(text)
    print(text, end="")
    failed = [row for row in rows if row[5] == "fail"]
    print(f"{len(failed)} of {sum(row[5] != '-' for row in rows)} judged figures fail; table in build/crossings/table.txt")

    # a miss is a result to record, a run that gave no figures is not
    broken = [result for result in results if result.error]
    if broken:
        raise SystemExit(f"{len(broken)} runs failed; see the table")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches and osc at the range crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    header = commands.add_parser("corner", help="print the model header of one crossing")
    header.add_argument("name")
    everything = commands.add_parser("run", help="run benches at crossings and write the table")
    everything.add_argument("--crossing", action="append", default=[], help="only this crossing (repeatable)")
    everything.add_argument("--bench", action="append", default=[], help="only this bench (repeatable)")
    arguments = parser.parse_args(argv)

    if arguments.command == "corner":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SystemExit("PDK_ROOT is not set")
        sys.stdout.write(corner_text(find(arguments.name), pdk_root))
        return
    benches = arguments.bench or sorted(path.stem for path in BLOCKS.glob("*.sp")) + ["osc"]
    run(arguments.crossing, benches)


if __name__ == "__main__":
    main()
