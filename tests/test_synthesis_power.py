"""flow/synthesis_power.py and flow/power.tcl: a netlist's power with known loads and activities."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import power  # noqa: E402
import synthesis_power  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2                    # the typical Liberty's supply
PERIODS = {"ref_clk": 8.0, "div_clk": 8.0, "pclk": 20.0}


def tiny(tmp_path, verilog=os.path.join(CASES, "power_tiny.v"), activity=None):
    """power.analyse on the three inverters of power_tiny.v: a at 0.05 and c at 0.5 transitions a ns
    into their inverters, the net w at 0.02, and a name the netlist lacks."""
    path = str(tmp_path / "activity.tcl")
    power.write_activity(path, activity or {"a": (0.05, 0.5), "w": (0.02, 0.5), "c": (0.5, 0.5),
                                            "gone": (0.3, 0.5)}, PERIODS)
    netlist = {**power.synthesised_netlist(str(tmp_path)), "POWER_VERILOG": verilog, "POWER_TOP": "tiny"}
    return power.analyse(netlist, str(tmp_path), path, sdc=os.path.join(CASES, "power_tiny.sdc"))


def test_switching_power_known_answer(tmp_path):
    figures, counts = tiny(tmp_path)
    # y follows a at 0.05/ns, w is set to 0.02/ns, and x follows c's 0.5/ns cut to one transition
    # a reference cycle (1/8 ns); each into its port's load
    loads = [(10e-15, 0.05e9), (20e-15, 0.02e9), (10e-15, 0.125e9)]
    assert figures["switching"] == pytest.approx(0.5 * VDD ** 2 * sum(c * d for c, d in loads), rel=1e-3)
    assert figures["internal"] > 0
    assert counts["annotated_pins"] == 3
    assert counts["missing_names"] == 1
    assert counts["limited_pins"] == 1


def test_swapped_activities_move_the_power(tmp_path):
    # a and c swapped: y is now cut and x is not, which leaves the sum unchanged; w doubled adds to it
    figures, counts = tiny(tmp_path, activity={"a": (0.5, 0.5), "w": (0.04, 0.5), "c": (0.05, 0.5)})
    loads = [(10e-15, 0.125e9), (20e-15, 0.04e9), (10e-15, 0.05e9)]
    assert figures["switching"] == pytest.approx(0.5 * VDD ** 2 * sum(c * d for c, d in loads), rel=1e-3)
    assert counts["missing_names"] == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tiny(tmp_path, verilog=str(tmp_path / "none.v"))


@pytest.mark.parametrize("old, new", [("sg13g2_inv_1 from_b", "sg13g2_inv_9 from_b"), (");\nendmodule", ")\nendmodule")])
def test_garbled_netlist_fails(tmp_path, old, new):
    with open(os.path.join(CASES, "power_tiny.v")) as handle:
        text = handle.read()
    assert old in text
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        tiny(tmp_path, verilog=str(garbled))


def test_routed_and_synthesised_together_fail(tmp_path):
    path = str(tmp_path / "activity.tcl")
    power.write_activity(path, {"a": (0.05, 0.5)}, PERIODS)
    netlist = {**power.synthesised_netlist(str(tmp_path)), "POWER_VERILOG": os.path.join(CASES, "power_tiny.v"),
               "POWER_TOP": "tiny", "POWER_ODB": os.path.join(CASES, "power_tiny.v"),
               "POWER_SPEF": os.path.join(CASES, "power_tiny.v")}
    with pytest.raises(MeasureError):
        power.analyse(netlist, str(tmp_path), path, sdc=os.path.join(CASES, "power_tiny.sdc"))


def fake_flow(tmp_path, monkeypatch, body):
    """A flow.sh in place of the flow's, running the given shell lines with $1 the work folder."""
    folder = tmp_path / "flow"
    folder.mkdir()
    script = folder / "flow.sh"
    script.write_text("#!/bin/bash\nset -e\n[ \"$2\" = synth ] || exit 9\nmkdir -p \"$1\"\n" + body)
    script.chmod(0o755)
    monkeypatch.setattr(synthesis_power, "FLOW", str(folder))


def test_synthesis_time_known_answer(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "printf 'wall_s 20.0\\nuser_s 10.5\\nsystem_s 2.0\\n' > \"$1/flow_time.txt\"\n")
    stale = tmp_path / "run" / "synthesis" / "results"
    stale.mkdir(parents=True)
    work, cpu = synthesis_power.synthesise(str(tmp_path / "run"))
    assert work == str(tmp_path / "run" / "synthesis")
    assert cpu == pytest.approx(12.5)
    assert not stale.exists()


@pytest.mark.parametrize("body", ["echo 'no FLOW_HOME' >&2; exit 1\n", "printf 'wall_s 20.0\\nuser_s ten\\n' > \"$1/flow_time.txt\"\n",
                                  "true\n"])
def test_failed_or_garbled_synthesis_fails(tmp_path, monkeypatch, capsys, body):
    fake_flow(tmp_path, monkeypatch, body)
    with pytest.raises((MeasureError, OSError)):
        synthesis_power.synthesise(str(tmp_path / "run"))
    assert synthesis_power.main([str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert "logic power:" in output.err
    assert "logic_mw" not in output.out
