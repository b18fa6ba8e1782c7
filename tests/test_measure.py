import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as wv  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(freq, phase=0.0, points=4000, cycles=10):
    time = np.linspace(0, cycles / freq, points)
    return time, 0.6 + 0.5 * np.sin(2 * math.pi * freq * time + phase)


def test_frequency_known_sine():
    time, value = sine(3.6e9)
    assert wv.frequency(time, value, 0.6) == pytest.approx(3.6e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    time, value = sine(1e9)
    rise = wv.crossings(time, value, 0.6, "rise")
    fall = wv.crossings(time, value, 0.6, "fall")
    # a sine rises through its mean at t = k/f, and falls half a period later
    assert rise[0] == pytest.approx(1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_too_few_edges_fail():
    time, value = sine(1e9, cycles=1.5)
    with pytest.raises(wv.MeasureError):
        wv.frequency(time, value, 0.6)


def test_bad_edge_name():
    with pytest.raises(ValueError):
        wv.crossings([0, 1], [0, 1], 0.5, "up")


def test_read_table_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    table = wv.read_table(str(good))
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][1] == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(wv.MeasureError):
        wv.read_table(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0\n")
    with pytest.raises(wv.MeasureError):
        wv.read_table(str(short))
    with pytest.raises(wv.MeasureError):
        wv.read_table(str(tmp_path / "missing.txt"))


def test_emit_refuses_nan(capsys):
    wv.emit("x", 1.5)
    assert capsys.readouterr().out == "x = 1.5\n"
    with pytest.raises(wv.MeasureError):
        wv.emit("x", float("nan"))
