import math
import os
import subprocess
import sys
import time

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


CPU_LOG = ("Total CPU time (seconds) = 3.5 \nTotal elapsed time (seconds) = 9.0 \n"
           "Total CPU time (seconds) = 12.25 \nTotal elapsed time (seconds) = 31.5 \n")


def test_cpu_seconds_reads_the_cpu_line_not_the_elapsed_one(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CPU_LOG)
    assert wv.cpu_seconds(str(log)) == 12.25
    assert wv.log_times(str(log)) == {"CPU": 12.25, "elapsed": 31.5}
    assert wv.run_seconds(str(log)) == ("cpu_s", 12.25)
    # the lines in the other order
    log.write_text("Total elapsed time (seconds) = 31.5 \nTotal CPU time (seconds) = 12.25 \n")
    assert wv.cpu_seconds(str(log)) == 12.25


def test_elapsed_time_is_no_cpu_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 3.5 \nTotal elapsed time (seconds) = 12.25 \n")
    with pytest.raises(wv.MeasureError, match="no 'Total CPU time' line"):
        wv.cpu_seconds(str(log))
    assert wv.run_seconds(str(log)) == ("elapsed_s", 12.25)


@pytest.mark.parametrize("text", [
    "Total analysis time (seconds) = 1\n",
    "Total CPU time (seconds) = \n",
    "Total CPU time (seconds) = 1.2.3 \n",
    "Total CPU time (seconds) = -4 \n",
    "Total CPU time (seconds) = nan \n",
    "Total elapsed time (seconds) = twelve\nTotal CPU time (seconds) = 1.5 \n",
])
def test_missing_or_garbled_time_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(wv.MeasureError):
        wv.cpu_seconds(str(log))
    with pytest.raises(wv.MeasureError):
        wv.run_seconds(str(log))


def test_missing_log_fails(tmp_path):
    for read in (wv.cpu_seconds, wv.run_seconds, wv.log_times):
        with pytest.raises(wv.MeasureError, match="no such file"):
            read(str(tmp_path / "none.log"))


def test_post_prints_the_time_by_its_kind(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(CPU_LOG)
    assert wv.post("x_post", lambda folder: {"a": 1.5}) == 0
    assert capsys.readouterr().out == "a = 1.5\ncpu_s = 12.25\n"
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 31.5 \n")
    assert wv.post("x_post", lambda folder: {"a": 1.5}) == 0
    assert capsys.readouterr().out == "a = 1.5\nelapsed_s = 31.5\n"
    # no time line: no figure at all
    (tmp_path / "run.log").write_text("done\n")
    assert wv.post("x_post", lambda folder: {"a": 1.5}) == 1
    assert capsys.readouterr().out == ""


def signoff_environment(monkeypatch, tmp_path, **changes):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08",
              "PDK_ROOT": "/kit", **changes}
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_signoff_run_reads_the_environment(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    run = wv.signoff_run()
    assert (run.folder, run.corner, run.vdd, run.kit) == (str(tmp_path), "ss", 1.08, "/kit")
    assert run.header.endswith("header.spice") and run.netlist.endswith("netlist.spice")
    assert wv.signoff_run("elsewhere").folder == "elsewhere"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set: run through signoff"),
    ({"SIGNOFF_VDD": "1.2V"}, "is no number"),
    # the supply is read before the kit
    ({"SIGNOFF_VDD": "high", "PDK_ROOT": None}, "is no number"),
    ({"SIGNOFF_NETLIST": "/none.spice"}, "/none.spice: no such file"),
])
def test_signoff_run_refuses(monkeypatch, tmp_path, changes, message):
    signoff_environment(monkeypatch, tmp_path, **changes)
    with pytest.raises(wv.MeasureError, match=message):
        wv.signoff_run()


def test_write_deck_fills_every_placeholder(tmp_path):
    values = {"INCLUDES": "* no includes", "VLOW": 0.25, "VHIGH": 0.95, "VSTEP": 0.01}
    deck = wv.write_deck("model_cp.sp", values, str(tmp_path / "cp.sp"))
    text = open(deck).read()
    assert "* no includes" in text and "dc vout 0.25 0.95 0.01" in text and "@" not in text
    del values["VSTEP"]
    with pytest.raises(wv.MeasureError, match="unfilled @VSTEP@"):
        wv.write_deck("model_cp.sp", values, str(tmp_path / "cp.sp"))


def test_process_cpu_seconds_reads_this_process():
    # spin for about 0.3 s of CPU, then the /proc figure and Python's own agree within a tick or two
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    mine = time.process_time()
    read = wv.process_cpu_seconds(os.getpid())
    assert read == pytest.approx(mine, abs=0.05)
    assert read >= 0.3


def test_process_cpu_seconds_of_an_ended_process_is_none():
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    assert wv.process_cpu_seconds(child.pid) is None


def test_stat_cpu_seconds_fields_and_garble():
    ticks = wv.CLOCK_TICKS
    # a command name with spaces and a bracket: the fields count from the last ')'
    line = f"42 (ng spice) x) R 1 42 42 0 -1 4194304 100 0 0 0 {3 * ticks} {ticks} 0 0 20 0 1 0 5 6 7"
    assert wv.stat_cpu_seconds(line) == pytest.approx(4.0)
    # user and system are not swapped into other fields: user alone
    line = f"42 (ngspice) R 1 42 42 0 -1 4194304 100 0 0 0 {2 * ticks} 0 0 0 20 0 1 0 5 6 7"
    assert wv.stat_cpu_seconds(line) == pytest.approx(2.0)
    for garbled in ("", "42 ngspice R 1", "42 (ngspice) R 1 2 3"):
        with pytest.raises(wv.MeasureError):
            wv.stat_cpu_seconds(garbled)
