"""Command bench of the logic's flow: the stock OpenROAD flow in the run folder, then its figures."""

import os
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))


def main():
    # one OpenROAD thread, at signoff's priority; the loop bench, which sets the sign-off's length,
    # runs above it (benches/loop.py, BENCH_NICE)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow bench: SIGNOFF_DIR is not set; run it through signoff, or flow/flow.sh and flow/report.py by hand",
              file=sys.stderr)
        return 2
    # from scratch in this run's folder, as make flow does
    work = os.path.join(folder, "flow")
    if os.path.islink(work) or os.path.isfile(work):
        os.remove(work)
    elif os.path.isdir(work):
        shutil.rmtree(work)
    if subprocess.run([os.path.join(FLOW, "flow.sh"), work]).returncode != 0:
        print("flow bench: the flow failed", file=sys.stderr)
        return 1
    return subprocess.run([sys.executable, os.path.join(FLOW, "report.py"), work]).returncode


if __name__ == "__main__":
    sys.exit(main())
