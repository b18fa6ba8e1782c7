"""Power of the synthesised logic at the typical Liberty, with switching activity from the logic bench.

The kit's stock flow runs to the end of synthesis with the flow's own configuration
(flow/flow.sh RUN/synthesis synth), so the netlist is the one the flow goes on to place and route.
Its power is measured as flow/power.py measures the routed netlist's, with the same activity from the
logic bench's lms_high case. The synthesised netlist has no clock tree, no buffers or resizing from
timing repair, and no wire capacitance.
"""

import argparse
import os
import shutil
import subprocess
import sys

import power
import report
from measure import MeasureError

FLOW = os.path.dirname(os.path.abspath(__file__))


def synthesise(run):
    """The flow's synth target in RUN/synthesis, from scratch; returns that folder and its CPU seconds."""
    work = os.path.join(run, "synthesis")
    if os.path.isdir(work) and not os.path.islink(work):
        shutil.rmtree(work)
    elif os.path.lexists(work):
        os.remove(work)
    done = subprocess.run([os.path.join(FLOW, "flow.sh"), work, "synth"], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"synthesis failed: {(done.stdout + done.stderr).strip()[-400:]}")
    with open(os.path.join(work, "flow_time.txt")) as handle:
        _, cpu = report.flow_time(handle.read())
    return work, cpu


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", help="folder for the synthesis, the bench's build and dump, and the logs")
    options = parser.parse_args(argv)
    run = os.path.abspath(options.run)
    start = children_cpu()
    try:
        os.makedirs(run, exist_ok=True)
        work, cpu = synthesise(run)
        print(f"synthesis: the flow's synth target in {work}, {cpu:.1f} s of CPU")
        power.measure(power.synthesised_netlist(work), run,
                      f"synthesised netlist of {work}: no clock tree, no timing repair, no wire capacitance")
        print(f"cpu: {children_cpu() - start:.1f} s for the synthesis, the logic bench and the power analysis")
    except (MeasureError, subprocess.CalledProcessError, OSError, ValueError, KeyError) as error:
        print(f"logic power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
