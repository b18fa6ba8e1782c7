"""The CPU line of .ci/run: its ci_times function run in a shell of its own around known work."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = re.compile(r"^ci: (\d+) s in all \(wall\); CPU (\d+) s user \+ (\d+) s system = (\d+) s", re.M)
# two seconds of user CPU in a child, then one of the clock asleep
WORK = 'python3 -c "import os\nwhile os.times()[0] < 2: sum(range(100000))"; sleep 1'


def ci_times():
    text = open(os.path.join(ROOT, ".ci", "run")).read()
    found = re.search(r"^ci_times\(\) \{\n.*?^\}\n", text, re.M | re.S)
    assert found, ".ci/run has no ci_times function"
    assert "\ntrap ci_times EXIT\n" in text
    return found.group(0)


def run(body):
    script = f"set -euo pipefail\nstarted=$(date +%s)\n{ci_times()}trap ci_times EXIT\n{body}\n"
    return subprocess.run(["bash", "-c", script], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("end, status", [("exit 0", 0), ("exit 3", 3), ("false", 1)])
def test_children_cpu_is_printed_and_the_status_kept(end, status):
    done = run(f"{WORK}\n{end}")
    assert done.returncode == status, done.stderr
    wall, user, system, total = map(int, LINE.search(done.stdout).groups())
    # user CPU of the child, not the clock's three seconds, nor none
    assert user == 2 and system <= 1 and abs(total - user - system) <= 1
    assert wall >= 3


def test_without_proc_the_line_says_so_and_a_pass_fails():
    script = ci_times().replace("cat /proc/$$/stat)", "cat /proc/none/stat)")
    assert script != ci_times()
    body = f"set -euo pipefail\nstarted=$(date +%s)\n{script}trap ci_times EXIT\nexit 0\n"
    done = subprocess.run(["bash", "-c", body], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "ci: no CPU seconds" in done.stdout and not LINE.search(done.stdout)
