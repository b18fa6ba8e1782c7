"""Reset test of the logic in Icarus: unknown output bits after reset, and CPU seconds."""

import glob
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, emit, run_dir  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FIGURE = re.compile(r"^logic\.reset_unknowns = (\d+)$")


def unknowns(log_text):
    """The count the test prints; exactly one such line, or the run failed."""
    found = [int(match.group(1)) for match in map(FIGURE.match, log_text.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"reset test printed {len(found)} reset_unknowns lines, expected one")
    if "$finish called" not in log_text:
        raise MeasureError("reset test did not reach $finish")
    return found[0]


def run(folder):
    """Build and run the reset test in folder; the count of unknown output bits."""
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise MeasureError("no rtl/*.sv")
    binary = os.path.join(folder, "reset_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources, os.path.join(ROOT, "tests", "reset_tb.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    with open(os.path.join(folder, "reset_tb.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return unknowns(done.stdout)


def main():
    folder = run_dir()
    try:
        count = run(folder)
    except (MeasureError, subprocess.CalledProcessError, FileNotFoundError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("reset_unknowns", count)
    emit("cpu_s", usage.ru_utime + usage.ru_stime, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
