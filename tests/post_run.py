"""Running a bench's post script on a run folder as signoff does, for the post scripts' tests."""

import os
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def run_post(name, folder, vdd="1.2"):
    """benches/<name> on folder, with SIGNOFF_VDD set to vdd or, for None, unset."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, os.path.join(BENCHES, name)], capture_output=True, text=True, env=env)
