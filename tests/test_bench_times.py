import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bench_times  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_times_and_longest_in_both_orders(tmp_path):
    write(str(tmp_path / "spec/vco/tt/run.log"), "cpu_s = 12.5\n")
    write(str(tmp_path / "spec/loop/tt/command.log"), "cpu_fit_s = 10\ncpu_settle_s = 300\nx = 1\n")
    write(str(tmp_path / "spec/cp/ss/3/run.log"), "cpu_s = 2\n")
    write(str(tmp_path / "spec/cp/ss/4/run.log"), "cpu_s = 3\n")
    times = bench_times.run_times(str(tmp_path))
    assert times[("loop", "tt", "")] == {"cpu": 310}
    assert times[("vco", "tt", "")] == {"cpu": 12.5}
    lines = bench_times.report(times)
    assert "longest single run by CPU seconds: loop/tt at 310.0 s" in lines
    assert "total CPU: 327.5 s over 4 runs" in lines
    assert any(line.split()[:1] == ["cp"] and "5.0" in line for line in lines)
    # the longest run wins whichever comes first
    write(str(tmp_path / "spec/vco/tt/run.log"), "cpu_s = 400\n")
    lines = bench_times.report(bench_times.run_times(str(tmp_path)))
    assert "longest single run by CPU seconds: vco/tt at 400.0 s" in lines


def test_elapsed_is_kept_apart_from_cpu(tmp_path):
    write(str(tmp_path / "spec/vco/tt/run.log"), "x = 1\nelapsed_s = 700\n")
    write(str(tmp_path / "spec/vco/ss/run.log"), "elapsed_s = 20\n")
    write(str(tmp_path / "spec/model/tt/command.log"), "cpu_s = 90\n")
    # a rate is no run time
    write(str(tmp_path / "spec/loop/tt/command.log"), "cpu_fit_s = 10\ncpu_per_ns_s = 6.5\n")
    times = bench_times.run_times(str(tmp_path))
    assert times[("vco", "tt", "")] == {"elapsed": 700}
    assert times[("loop", "tt", "")] == {"cpu": 10}
    lines = bench_times.report(times)
    cpu_at, elapsed_at = lines.index(lines[0]), next(n for n, line in enumerate(lines) if line.startswith("elapsed"))
    assert lines[cpu_at].startswith("CPU seconds")
    assert lines[cpu_at + 1].split() == ["bench", "ss", "tt"]
    assert lines[cpu_at + 2].split() == ["loop", "0.0", "10.0"]
    assert lines[cpu_at + 3].split() == ["model", "0.0", "90.0"]
    assert lines[elapsed_at + 2].split() == ["vco", "20.0", "700.0"]
    # the elapsed run is the longer, but the CPU figures neither include nor name it
    assert "longest single run by CPU seconds: model/tt at 90.0 s" in lines
    assert "total CPU: 100.0 s over 2 runs" in lines
    assert "longest single run by elapsed seconds: vco/tt at 700.0 s" in lines
    assert "total elapsed: 720.0 s over 2 runs" in lines


def test_fault_runs_count_under_their_fault(tmp_path):
    write(str(tmp_path / "spec/pfd/tt/run.log"), "elapsed_s = 3\n")
    write(str(tmp_path / "faults/fault_pump/run/spec/model/ss/command.log"), "cpu_s = 50\n")
    write(str(tmp_path / "faults/fault_pump/run/spec/model/tt/command.log"), "cpu_s = 40\n")
    write(str(tmp_path / "faults/fault_pump/patch.log"), "cpu_s = 1000\n")
    times = bench_times.run_times(str(tmp_path))
    assert times[("faults/fault_pump", "ss", "model")] == {"cpu": 50}
    assert len(times) == 3
    lines = bench_times.report(times)
    assert any(line.split() == ["faults/fault_pump", "50.0", "40.0"] for line in lines)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.run_times(str(tmp_path / "nothing"))
    assert bench_times.main(["x", str(tmp_path / "nothing")]) == 1


def test_no_times_is_said(tmp_path):
    write(str(tmp_path / "spec/vco/tt/run.log"), "garbled\ncpu time 12\n")
    assert bench_times.report(bench_times.run_times(str(tmp_path))) == [
        "bench times: no run printed cpu or elapsed seconds"]


@pytest.mark.parametrize("line", ["cpu_s = twelve", "elapsed_s = ", "cpu_fit_s = 1.5 s", "cpu_s = -3", "cpu_s = nan"])
def test_garbled_time_fails(tmp_path, line):
    write(str(tmp_path / "spec/vco/tt/run.log"), f"x = 1\n{line}\n")
    with pytest.raises(ValueError, match="time figure garbled"):
        bench_times.run_times(str(tmp_path))
    assert bench_times.main(["x", str(tmp_path)]) == 1


def test_samples_and_conditions_gather_under_their_corner():
    times = {("cp", "tt_sample_1", ""): {"cpu": 1.0}, ("cp", "tt_sample_2", ""): {"cpu": 2.0},
             ("cp", "ss", ""): {"cpu": 5.0}, ("fcnt", "ss_temp_125", ""): {"cpu": 7.0},
             ("fcnt", "ss", ""): {"cpu": 3.0}}
    lines = bench_times.report(times)
    header = lines[1].split()
    assert header == ["bench", "ss", "tt"]
    assert lines[2].split() == ["cp", "5.0", "3.0"]
    assert lines[3].split() == ["fcnt", "10.0", "0.0"]
    assert "fcnt/ss_temp_125" in lines[4]


def stamp(path, when):
    os.utime(path, (when, when))


def test_walls_name_the_run_that_ended_last_in_both_orders(tmp_path):
    for name, start, end in (("spec/loop/ff", 1000, 7000), ("spec/vco/tt", 1060, 2200)):
        write(str(tmp_path / name / "run.log"), "x\n")
        write(str(tmp_path / name / "cells.spice"), "x\n")
        stamp(str(tmp_path / name / "cells.spice"), start)
        stamp(str(tmp_path / name / "run.log"), end)
    write(str(tmp_path / "faults/fault_pump/run/spec/model/tt/command.log"), "x\n")
    write(str(tmp_path / "faults/fault_pump/patch.log"), "x\n")
    stamp(str(tmp_path / "faults/fault_pump/patch.log"), 7060)
    stamp(str(tmp_path / "faults/fault_pump/run/spec/model/tt/command.log"), 7600)
    walls = bench_times.run_walls(str(tmp_path))
    assert walls[("loop", "ff", "")] == (1000, 7000)
    assert walls[("faults", "fault_pump", "")] == (7060, 7600)
    lines = bench_times.wall_report(walls)
    assert lines[-1] == "critical path (wall): faults/fault_pump ended last, 110.0 min after the first run started"
    assert lines[1].split()[:4] == ["faults/fault_pump", "101.0", "->", "110.0"]
    assert lines[2].split()[:4] == ["loop/ff", "0.0", "->", "100.0"]
    # the other way round: the loop ends after the fault
    stamp(str(tmp_path / "spec/loop/ff/run.log"), 8200)
    lines = bench_times.wall_report(bench_times.run_walls(str(tmp_path)))
    assert lines[-1].startswith("critical path (wall): loop/ff ended last, 120.0 min")


def test_walls_of_a_missing_or_empty_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.run_walls(str(tmp_path / "nothing"))
    os.makedirs(str(tmp_path / "spec/vco/tt"))
    assert bench_times.wall_report(bench_times.run_walls(str(tmp_path))) == ["run walls: no run folder with a log"]
