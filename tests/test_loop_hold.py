import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_hold  # noqa: E402
from measure import MeasureError  # noqa: E402


CASE = os.path.join(os.path.dirname(__file__), "cases", "hold_netlist.spice")
HANDED = (("xcp", "cp"), ("xbias", "bias"), ("xdtc", "dtc"))
EXPECTED = ["iref_cp", "xcp.psup", "xcp.nsdown", "xcp.vbn", "xcp.net_7_4", "xbias.vbias",
            "xdtc.half", "xdtc.xfirst.load", "xdtc.xsecond.load"]


def test_state_nodes_of_the_small_netlist():
    nodes = loop_hold.state_nodes(open(CASE).read(), HANDED, ("iref_cp",))
    # pins, ground and kit devices' insides are not handed; a continued line and upper case are read
    assert nodes == EXPECTED



def test_state_nodes_missing_cell_or_unread_element_fails():
    text = open(CASE).read()
    with pytest.raises(MeasureError):
        loop_hold.state_nodes(text, (("xlf", "lf"),), ())
    with pytest.raises(MeasureError):
        loop_hold.state_nodes(text.replace("C1 vbn vssa 3f", "Q1 vbn vssa vdda npn"), HANDED, ())
    with pytest.raises(MeasureError):
        loop_hold.state_nodes(text.replace(".ends cp", ""), HANDED, ())
    with pytest.raises(MeasureError):
        loop_hold.state_nodes("+ w=1u\n" + text, HANDED, ())



def test_state_lines_and_read_back():
    nodes = EXPECTED[:3]
    lines = loop_hold.state_lines(nodes, [100e-9, 108e-9])
    assert ".save v(iref_cp) v(xcp.psup) v(xcp.nsdown)" in lines
    assert ".meas tran state1_2 find v(xcp.nsdown) at=1.080000e-07" in lines
    log = "\n".join(f"state{index}_{number}        =  {0.1 * index + 0.01 * number:.6e}"
                    for index in range(2) for number in range(3))
    # ngspice prints the measurements twice after a stopped run: the last counts
    states = loop_hold.read_states("state0_0 = 9.0e-01\n" + log, nodes, 2)
    assert states[0] == pytest.approx({"iref_cp": 0.0, "xcp.psup": 0.01, "xcp.nsdown": 0.02})
    assert states[1]["xcp.nsdown"] == pytest.approx(0.12)



@pytest.mark.parametrize("log", ["state0_0 = 1\nstate0_1 = 2\n", "state0_0 = 1\nstate0_1 = nan\nstate0_2 = 3\n",
                                 "state0_0 = 1\nstate0_1 = 2\nstate0_2 = 3\nstate1_0 = 4\n", ""])
def test_read_states_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        loop_hold.read_states(log, EXPECTED[:3], 1)



def test_state_ic_line():
    text = loop_hold.state_ic({"xcp.vbn": 0.512345678, "iref_cp": 0.8, "xdtc.half": 0.0}, "xtop.", per_line=2)
    assert text == "v(xtop.xcp.vbn)=0.512346 v(xtop.iref_cp)=0.8\n+ v(xtop.xdtc.half)=0"
    with pytest.raises(MeasureError):
        loop_hold.state_ic({}, "xtop.")



def test_residue_repeats_every_five_cycles_within_two_lsb():
    assert loop_hold.residue(0, 26214) == 0
    assert loop_hold.residue(1, 26214) == 26214
    assert loop_hold.residue(3, 26214) == (3 * 26214) % 65536
    assert loop_hold.residue(5, 26214) == 65534



def test_matching_state_picks_the_same_phase():
    states = {40: "a", 41: "b", 42: "c", 43: "d", 44: "e"}
    edge, state, lsb = loop_hold.matching_state(states, 2, 26214)
    assert (edge, state) == (42, "c")
    # eight groups of five apart: 16 LSB, the earlier edge reads more
    assert lsb == 16
    edge, state, lsb = loop_hold.matching_state({7: "x", 8: "y"}, 47, 26214)
    assert (edge, state, lsb) == (7, "x", -16)
    with pytest.raises(MeasureError):
        loop_hold.matching_state({40: "a", 41: "b"}, 3, 26214)
    with pytest.raises(MeasureError):
        loop_hold.matching_state({40: "a", 45: "b"}, 0, 26214)



def pattern(cycles, phases=5):
    return np.array([30e-12 if index % phases == 2 else -2e-12 * (index % phases) for index in range(cycles)])
