import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import floating_nodes as fn  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "floating")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "floating_nodes.py")


def case(name):
    return os.path.join(CASES, name)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_islands_found_by_name():
    found = {(circuit, node) for circuit, node, _ in fn.floating([case("islands.spice")])}
    assert found == {("top", "body"), ("top", "gate"), ("top", "gate2"), ("inner", "hidden")}


def test_islands_fail_the_command():
    done = run(case("islands.spice"))
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "floating nodes: 4"
    assert "top body: C x2, R x1" in done.stdout


def test_connected_netlist_passes():
    assert fn.floating([case("connected.spice")]) == []
    done = run(case("connected.spice"))
    assert done.returncode == 0
    assert done.stdout.strip() == "floating nodes: 0"


@pytest.mark.parametrize("ohms, floats", [("1e12", False), ("1.01e12", True), ("1meg", False), ("1e15", True)])
def test_tie_conducts_up_to_one_over_gmin(tmp_path, ohms, floats):
    path = tmp_path / "tie.spice"
    path.write_text(f".subckt cell a\nc1 island a 1f\nr1 island 0 {ohms}\n.ends cell\n")
    assert bool(fn.floating([str(path)])) == floats


def test_subcircuit_in_either_order(tmp_path):
    child = ".subckt child p q\nr1 p q 1k\n.ends child\n"
    parent = ".subckt parent a\nx1 a inner child\nm1 inner g a a nmos\n.ends parent\n"
    for text in (child + parent, parent + child):
        path = tmp_path / "order.spice"
        path.write_text(text)
        assert [(c, n) for c, n, _ in fn.floating([str(path)])] == [("parent", "g")]


def test_child_port_open_inside_leaves_parent_node_floating(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt child p q\nc1 p q 1f\n.ends child\n.subckt parent a\nx1 a far child\n.ends parent\n")
    assert [(c, n) for c, n, _ in fn.floating([str(path)])] == [("parent", "far")]


def test_parameters_in_braces_with_spaces(tmp_path):
    path = tmp_path / "braces.spice"
    path.write_text(".subckt cell d s\nxm1 d g s s sg13_lv_nmos w={ 2 * wf } l = 0.13u\nr1 g d 1k\n.ends cell\n")
    assert fn.floating([str(path)]) == []


@pytest.mark.parametrize("name, words", [
    ("garbled_value.spice", "cannot read the value"),
    ("unknown_subckt.spice", "neither defined nor a kit device"),
    ("no_ends.spice", "has no .ends"),
    ("unknown_card.spice", "is not followed"),
])
def test_garbled_netlists_fail(name, words):
    with pytest.raises(fn.NetlistError, match=words):
        fn.floating([case(name)])
    done = run(case(name))
    assert done.returncode == 2
    assert "floating nodes:" not in done.stdout


def test_wrong_node_count_fails(tmp_path):
    path = tmp_path / "count.spice"
    path.write_text(".subckt cell a b\nxr1 a b rppd w=1u l=1u\n.ends cell\n")
    with pytest.raises(fn.NetlistError, match="rppd 3"):
        fn.floating([str(path)])


def test_missing_file_and_no_argument_fail():
    assert run(case("missing.spice")).returncode == 2
    assert run().returncode == 2
