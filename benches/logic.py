# ----------------------------------------------------------------------
# logic.py  Icarus runs of the control logic testbenches
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The model's parameters are round values chosen by hand to be plausible
# at the typical corner, and not fitted from a model bench run. The checks
# read the band steps, swing and t90 from the same file.
PARAMS = ROOT / "tests/cases/nesqo_model_tt.par"

RUNS = {
    "sequence": (["rtl/nesqo_ctrl.sv", "model/nesqo_model.sv", "rtl/nesqo_ctrl_tb.sv"],
                 [f"+nesqo_params={PARAMS}"]),
    "reset":    (["rtl/nesqo_ctrl.sv", "rtl/nesqo_ctrl_reset_tb.sv"], []),
}

COUNT = re.compile(r"^failures = (\d+)$")


def run(folder, name, sources, plusargs):
    """Failed checks of one testbench; None if it did not compile, crashed or printed no count."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / s) for s in sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        print(f"{name}: iverilog exit {build.returncode}, see {log}")
        return None

    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    counts = [int(m.group(1)) for m in map(COUNT.match, lines) if m]
    errors = [line for line in lines if line.startswith("ERROR")]
    if result.returncode != 0 or any(line.startswith("FATAL") for line in lines) or len(counts) != 1:
        print(f"{name}: vvp exit {result.returncode} with {len(counts)} count lines, see {log}")
        return None

    # the model's own $error lines count as failed checks
    for line in lines:
        if line.startswith(("FAIL", "ERROR")):
            print(f"{name}: {line}")
    return counts[0] + len(errors)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        sys.exit("give the run folder as SIGNOFF_DIR or an argument")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    for name, (sources, plusargs) in RUNS.items():
        count = run(folder, name, sources, plusargs)
        if count is None:
            sys.exit(1)
        print(f"{name}: {count} failed checks")
        total += count
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
