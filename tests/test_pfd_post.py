import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import pfd_post  # noqa: E402
from garble import garble_line  # noqa: E402
from post_run import run_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = 1e-12
RAMP = 20e-12
LOAD_SKEW = 2e-12          # div reaches the PFD this much later than the sources say


def edge(time, at, rising):
    """0 to VDD (or back) in a ramp centred on at."""
    level = np.clip((time - at) / RAMP + 0.5, 0.0, 1.0)
    return level if rising else 1.0 - level


def pulse(time, start, width):
    return VDD * (edge(time, start, True) - edge(time, start + width, True))


def make_run(folder, up_width=None, dn_width=175e-12, up_gate=150e-12, dn_gate=100e-12,
             drop=None, skews=None, log=True):
    """A run folder as the PFD deck leaves it, with chosen pulse widths and switch gates.

    up_width(skew) gives the up width in each cycle, dn is 175 ps (its own lead added);
    the switch gates swing linearly over up_gate and dn_gate from their PFD edges.
    """
    if up_width is None:
        def up_width(skew):
            return 178e-12 + 1.25 * skew
    skews = pfd_post.SKEWS if skews is None else skews
    time = np.arange(0.0, 24e-9, STEP)
    columns = {name: np.zeros_like(time) for name in pfd_post.COLUMNS[1:]}
    columns["v(dnb)"] += VDD
    columns["v(xcp.upbgate)"] += VDD
    for index, source in enumerate(skews):
        ref = pfd_post.FIRST + index * pfd_post.CYCLE
        skew = source + LOAD_SKEW
        div = ref + skew
        columns["v(refd)"] += pulse(time, ref, 1.5e-9)
        columns["v(div)"] += pulse(time, div, 1.5e-9)
        up_start = ref + 150e-12
        dn_start = div + 150e-12
        wide = abs(skew) > 100e-12
        up = up_width(skew) if not wide else 175e-12 + max(skew, 0.0)
        dn = dn_width + (max(-skew, 0.0) if wide else 0.0)
        if drop != ("up", index):
            columns["v(up)"] += pulse(time, up_start, up)
        if drop != ("dn", index):
            columns["v(dnb)"] -= pulse(time, dn_start, dn)
        if index == pfd_post.UP_LONG:
            ramp = np.clip((time - up_start) / up_gate, 0.0, 1.0)
            columns["v(xcp.upbgate)"] = VDD * (1.0 - ramp) * (time < up_start + up) + VDD * (time >= up_start + up)
        if index == pfd_post.DOWN_LONG:
            ramp = np.clip((time - dn_start) / dn_gate, 0.0, 1.0)
            columns["v(xcp.dngate)"] = VDD * ramp * (time < dn_start + dn)
    with open(os.path.join(folder, "pfd_waves.txt"), "w") as handle:
        handle.write(" ".join(pfd_post.COLUMNS) + "\n")
        for row in zip(time, *[columns[name] for name in pfd_post.COLUMNS[1:]]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    if log:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("Total elapsed time (seconds) = 41.5 \n")
    return str(folder)


def script(folder, vdd="1.2"):
    return run_post("pfd_post.py", folder, vdd)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("known"))


def test_known_answer(known):
    figures = pfd_post.figures(known, VDD)
    # zero-skew cycle: div 2 ps late at the pins, up 178 + 2.5 ps, dn 175 ps
    assert figures["skew_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["up_ps"] == pytest.approx(180.5, abs=0.01)
    assert figures["dn_ps"] == pytest.approx(175.0, abs=0.01)
    assert figures["min_pulse_ps"] == pytest.approx(175.0, abs=0.01)
    # 5.5 ps of difference, 2 ps of it from the skew
    assert figures["balance_ps"] == pytest.approx(3.5, abs=0.01)
    assert figures["gain"] == pytest.approx(1.25, abs=1e-3)
    # gates through 90 % of their swing: 0.9 of 150 ps and of 100 ps
    assert figures["up_turn_on_ps"] == pytest.approx(135.0, abs=0.1)
    assert figures["dn_turn_on_ps"] == pytest.approx(90.0, abs=0.1)
    assert figures["turn_on_ps"] == pytest.approx(135.0, abs=0.1)
    # up: 180.5 - 135; dn: 175 - 90
    assert figures["pulse_margin_ps"] == pytest.approx(45.5, abs=0.1)


def test_worst_switch_in_both_orders(tmp_path):
    figures = pfd_post.figures(make_run(tmp_path, up_gate=100e-12, dn_gate=150e-12), VDD)
    assert figures["turn_on_ps"] == pytest.approx(135.0, abs=0.1)
    # dn: 175 - 135 is now the smaller
    assert figures["pulse_margin_ps"] == pytest.approx(40.0, abs=0.1)


def test_shorter_up_pulse_sets_minimum(tmp_path):
    def short(skew):
        return 160e-12 + 1.0 * skew
    figures = pfd_post.figures(make_run(tmp_path, up_width=short), VDD)
    assert figures["min_pulse_ps"] == pytest.approx(162.0, abs=0.01)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-3)
    # 162 - 175 less the 2 ps skew
    assert figures["balance_ps"] == pytest.approx(-15.0, abs=0.01)


def test_script_prints_each_figure_once(known):
    result = script(known)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["pulse_margin_ps"]) == pytest.approx(45.5, abs=0.1)
    assert float(values["elapsed_s"]) == pytest.approx(41.5)
    assert "cpu_s" not in values


def test_missing_supply_fails(known):
    result = script(known, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("drop", [("up", pfd_post.ZERO), ("dn", pfd_post.LAG)])
def test_missing_pulse_fails(tmp_path, drop):
    with pytest.raises(MeasureError):
        pfd_post.figures(make_run(tmp_path, drop=drop), VDD)


def test_skew_far_from_source_fails(tmp_path):
    skews = list(pfd_post.SKEWS)
    skews[pfd_post.LEAD] = 40e-12
    with pytest.raises(MeasureError):
        pfd_post.figures(make_run(tmp_path, skews=skews), VDD)


def test_gate_never_swings_fails(tmp_path):
    # the up gate reaches only 2/3 of its swing before the pulse ends
    folder = make_run(tmp_path, up_gate=1.8e-9)
    with pytest.raises(MeasureError):
        pfd_post.figures(folder, VDD)


def test_garbled_or_missing_file_fails(tmp_path):
    folder = make_run(tmp_path)
    path = os.path.join(folder, "pfd_waves.txt")
    garble_line(path, 500, "e", "q")
    with pytest.raises(MeasureError):
        pfd_post.figures(folder, VDD)
    os.remove(path)
    with pytest.raises(MeasureError):
        pfd_post.figures(folder, VDD)


def test_missing_log_fails(tmp_path):
    result = script(make_run(tmp_path, log=False))
    assert result.returncode != 0
    assert "run.log" in result.stderr
