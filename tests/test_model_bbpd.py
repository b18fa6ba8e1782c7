import json
import os
import subprocess

import pytest

from model_scripts import block_binary
BBPD = {"offset_s": 0.5e-12, "window_s": 1e-12}


@pytest.fixture(scope="module")
def bbpd_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bbpd_tb")
    return folder, block_binary(folder, "bbpd", "bbpd_tb")


def decisions(bbpd_binary, bbpd, skew_ps, cycles=3):
    """late after each refd edge, or None when the run fails."""
    folder, binary = bbpd_binary
    path = folder / f"params_{len(os.listdir(folder))}.json"
    path.write_text(json.dumps({"bbpd": bbpd}))
    done = subprocess.run([binary, f"+params={path}", f"+skew_ps={skew_ps}", f"+cycles={cycles}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        return None
    return [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("late ")]


@pytest.mark.parametrize("sense", [1, 0])
@pytest.mark.parametrize("skew_ps", [20.0, -20.0])
def test_model_bbpd_follows_the_measured_sense(bbpd_binary, sense, skew_ps):
    # skew > 0: div rises after refd; late is high then exactly when the sense says so
    div_late = skew_ps > 0
    expected = int(div_late == bool(sense))
    assert decisions(bbpd_binary, {**BBPD, "late_when_div_late": sense}, skew_ps) == [expected] * 3


def test_model_bbpd_flips_at_its_offset(bbpd_binary):
    # div is sampled at refd + 0.5 ps: a rise 2 ps after that instant is late, 2 ps before it is not
    bbpd = {**BBPD, "late_when_div_late": 1}
    assert decisions(bbpd_binary, bbpd, 2.5) == [1] * 3
    assert decisions(bbpd_binary, bbpd, -1.5) == [0] * 3


@pytest.mark.parametrize("sense", [{"late_when_div_late": 0.5}, {}])
def test_model_bbpd_garbled_or_missing_sense_fails(bbpd_binary, sense):
    assert decisions(bbpd_binary, {**BBPD, **sense}, 20.0) is None
