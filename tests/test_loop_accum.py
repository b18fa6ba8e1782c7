import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_run  # noqa: E402


ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_icarus_is_there():
    # a missing simulator fails here and in every test below; it never skips them
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"


def run(tmp_path, frac, gain, cycles, offset=0):
    """mod, code, clip and residue after each div edge, from Icarus."""
    binary = tmp_path / f"accum_{frac}_{gain}_{offset}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Ploop_accum_tb.FRAC={frac}",
                    f"-Ploop_accum_tb.GAIN={gain}", f"-Ploop_accum_tb.OFFSET={offset}",
                    f"-Ploop_accum_tb.CYCLES={cycles}", os.path.join(ROOT, "rtl", "accum.sv"),
                    os.path.join(ROOT, "tests", "cases", "loop_accum_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("edge ")]
    assert len(rows) == cycles
    return np.array(rows, dtype=int)


def test_half_alternates(tmp_path):
    rows = run(tmp_path, 32768, 92 * 256, 8)
    assert list(rows[:, 0]) == [0, 1] * 4
    # the code a div edge registers comes from the residue before that edge: 0, 1/2, 0, ...
    assert list(rows[:, 1]) == [110, 64] * 4
    assert list(rows[:, 3]) == [32768, 0] * 4
    assert not rows[:, 2].any()


@pytest.mark.parametrize("frac, gain", [(26214, 21779), (2621, 32767), (49807, 12800), (13107, 1)])
def test_matches_the_model(tmp_path, frac, gain):
    rows = run(tmp_path, frac, gain, 200)
    model = loop_run.accumulator(frac, gain, 200)
    assert list(rows[:, 0]) == [mod for mod, _ in model]
    assert list(rows[:, 1]) == [code for _, code in model]
    # carries average to F / 65536
    assert rows[:, 0].mean() == pytest.approx(frac / 65536, abs=0.01)


@pytest.mark.parametrize("gain", [1, 50 * 256, 92 * 256 + 128, 32767])
def test_mean_code_is_centred(tmp_path, gain):
    # an odd F visits every residue once in 65536 edges
    rows = run(tmp_path, 12345, gain, 65536)
    assert rows[:, 1].mean() == pytest.approx(64, abs=0.01)
    spread = rows[:, 1].max() - rows[:, 1].min()
    assert spread == pytest.approx(gain / 256, abs=1.5)


def test_code_moves_on_the_falling_reference_edge(tmp_path):
    rows = run(tmp_path, 26214, 22201, 20)
    # just before ref falls the pins still hold the previous cycle's code
    assert list(rows[1:, 4]) == list(rows[:-1, 1])
    assert rows[0, 4] == 64
    assert len(set(rows[:, 1])) > 2


def test_offset_and_clip(tmp_path):
    rows = run(tmp_path, 26214, 32767, 100, offset=10)
    model = loop_run.accumulator(26214, 32767, 100, offset=10)
    assert list(rows[:, 1]) == [code for _, code in model]
    assert rows[:, 1].max() == 127
    clipped = [64 + ((32767 * (32768 - residue) + (1 << 23)) >> 24) + 10 > 127 for residue in
               [0] + list(rows[:-1, 3])]
    assert list(rows[:, 2]) == [int(value) for value in clipped]
    assert rows[:, 2].any()
    low = run(tmp_path, 26214, 32767, 100, offset=-10)
    assert low[:, 1].min() == 0 and low[:, 2].any()
