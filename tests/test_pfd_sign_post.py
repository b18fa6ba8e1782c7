import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import pfd_sign_post  # noqa: E402
from garble import garble_line  # noqa: E402
from post_run import run_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = 10e-12
RAMP = 40e-12           # refd and div edges
CURRENT_RAMP = 20e-12   # pump switching
ICP = 200e-6
FIRST_DIV = 8.70e-9
HIGH = 600e-12          # div's high time
DELAY = 150e-12         # PFD output after its input edge
RESET = 200e-12         # up and dn both high before the reset clears them
LOAD_SKEW = -10e-12     # refd reaches the pins this much later than intended
END = 245e-9
# charge a cycle of the synthesised pulses, ICP times up less dn width
FAULTY = [680.0, 680.0, 680.0, 200.0, 400.0, 600.0]
RIGHT = [-600.0, -400.0, -200.0, 200.0, 400.0, 600.0]


def edge(time, at, ramp):
    """0 to 1 in a ramp centred on at."""
    return np.clip((time - at) / ramp + 0.5, 0.0, 1.0)


def pulse(time, start, width, ramp=RAMP):
    return edge(time, start, ramp) - edge(time, start + width, ramp)


def faulty(skew):
    """Up and dn widths of the present PFD: div early by more than its pulse gives no reset."""
    if skew < -HIGH:
        return 4e-9, HIGH
    return right(skew)


def right(skew):
    """Up and dn widths of a PFD that resets once both inputs have risen."""
    return RESET + max(skew, 0.0), RESET + max(-skew, 0.0)


def make_run(folder, widths=faulty, skews=None, swap=False, settle_junk=True, end=END, log=True,
             skip_div=None):
    """A run folder as the deck leaves it: div from FIRST_DIV every 8 ns, refd at each segment's skew,
    the pump's current ICP times the up pulse less the dn pulse that widths(skew) gives.

    The first cycle of each segment, which the post script must not count, has an extra 0.5 ns of up.
    """
    skews = pfd_sign_post.SKEWS if skews is None else skews
    time = np.arange(0.0, end, STEP)
    refd = np.zeros_like(time)
    div = np.zeros_like(time)
    current = np.zeros_like(time)
    cycles = len(pfd_sign_post.SKEWS) * pfd_sign_post.CYCLES + 1
    for k in range(cycles):
        if k != skip_div:
            div += pulse(time, FIRST_DIV + k * pfd_sign_post.PERIOD, HIGH)
    for index, skew in enumerate(skews):
        for cycle in range(pfd_sign_post.CYCLES):
            k = index * pfd_sign_post.CYCLES + cycle
            at = FIRST_DIV + k * pfd_sign_post.PERIOD
            ref = at - skew - LOAD_SKEW
            refd += pulse(time, ref, 4e-9)
            up, dn = widths(skew)
            if swap:
                up, dn = dn, up
            if settle_junk and cycle == 0:
                up += 0.5e-9
            current += pulse(time, ref + DELAY, up, CURRENT_RAMP) - pulse(time, at + DELAY, dn, CURRENT_RAMP)
    current *= ICP
    with open(os.path.join(folder, "pfd_sign_waves.txt"), "w") as handle:
        handle.write(" ".join(pfd_sign_post.COLUMNS) + "\n")
        for row in zip(time, VDD * refd, VDD * div, current):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    if log:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("Total elapsed time (seconds) = 171.5 \n")
    return str(folder)


def charges(figures):
    return [figures[f"charge_{name}_fc"] for name in pfd_sign_post.NAMES]


def script(folder, vdd="1.2"):
    return run_post("pfd_sign_post.py", folder, vdd)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("known"))


def test_known_faulty_pfd(known):
    figures = pfd_sign_post.figures(known, VDD)
    # div early by 1-3 ns, more than its 600 ps pulse: 4 ns of up against 600 ps of dn
    assert figures["wrong_sign"] == 3
    assert charges(figures) == pytest.approx(FAULTY, abs=1e-6)
    for name, skew in zip(pfd_sign_post.NAMES, pfd_sign_post.SKEWS):
        assert figures[f"skew_{name}_ps"] == pytest.approx(skew * 1e12 - 10.0, abs=1e-6)
    assert figures["div_high_ps"] == pytest.approx(600.0, abs=1e-6)


def test_right_pfd_passes(tmp_path):
    figures = pfd_sign_post.figures(make_run(tmp_path, widths=right), VDD)
    assert figures["wrong_sign"] == 0
    assert charges(figures) == pytest.approx(RIGHT, abs=1e-6)


def test_one_swapped_sign_is_caught(tmp_path):
    def one_swapped(skew):
        up, dn = right(skew)
        return (dn, up) if skew == 2e-9 else (up, dn)
    figures = pfd_sign_post.figures(make_run(tmp_path, widths=one_swapped), VDD)
    assert figures["wrong_sign"] == 1
    assert figures["charge_late_2ns_fc"] == pytest.approx(-400.0, abs=1e-6)


def test_up_and_dn_swapped_flip_the_figure(tmp_path):
    for name in ("right", "faulty"):
        (tmp_path / name).mkdir()
    right_swapped = pfd_sign_post.figures(make_run(tmp_path / "right", widths=right, swap=True), VDD)
    assert right_swapped["wrong_sign"] == 6
    assert charges(right_swapped) == pytest.approx([-value for value in RIGHT], abs=1e-6)
    faulty_swapped = pfd_sign_post.figures(make_run(tmp_path / "faulty", swap=True), VDD)
    # now div late is wrong and div early right
    assert faulty_swapped["wrong_sign"] == 3
    assert charges(faulty_swapped) == pytest.approx([-value for value in FAULTY], abs=1e-6)


@pytest.mark.parametrize("dn, count", [(240e-12, 1), (260e-12, 1), (460e-12, 0)])
def test_undecided_charge_counts(tmp_path, dn, count):
    # div 1 ns early with up 200 ps: dn 240 ps leaves -8 fC, dn 260 ps -12 fC (right sign, under
    # the 50 fC threshold), dn 460 ps -52 fC, just over it
    def small(skew):
        return (RESET, dn) if skew == -1e-9 else right(skew)
    figures = pfd_sign_post.figures(make_run(tmp_path, widths=small), VDD)
    assert figures["charge_early_1ns_fc"] == pytest.approx(-(dn - RESET) * ICP * 1e15, abs=1e-6)
    assert figures["wrong_sign"] == count


def test_threshold_is_a_quarter_nanosecond_of_pump_current():
    assert pfd_sign_post.ICP == pytest.approx(200e-6, rel=1e-12)
    assert pfd_sign_post.THRESHOLD == pytest.approx(50e-15, rel=1e-12)
    # right sign either way, under and over the threshold, and wrong sign either way
    assert pfd_sign_post.wrong(-1e-9, -49.9e-15)
    assert not pfd_sign_post.wrong(-1e-9, -50.1e-15)
    assert pfd_sign_post.wrong(1e-9, 49.9e-15)
    assert not pfd_sign_post.wrong(1e-9, 50.1e-15)
    assert pfd_sign_post.wrong(-1e-9, 50.1e-15)
    assert pfd_sign_post.wrong(1e-9, -50.1e-15)


def test_script_prints_each_figure_once(known):
    result = script(known)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["wrong_sign"]) == 3
    assert float(values["charge_late_3ns_fc"]) == pytest.approx(600.0, abs=1e-3)
    assert float(values["elapsed_s"]) == pytest.approx(171.5)


def test_missing_supply_fails(known):
    result = script(known, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_skew_far_from_intended_fails(tmp_path):
    skews = list(pfd_sign_post.SKEWS)
    skews[4] = 2.07e-9
    with pytest.raises(MeasureError, match="skew"):
        pfd_sign_post.figures(make_run(tmp_path, skews=skews), VDD)


def test_missing_div_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="div"):
        pfd_sign_post.figures(make_run(tmp_path, skip_div=12), VDD)


@pytest.mark.parametrize("end, match", [(200e-9, "div rising edges"), (243e-9, "outside the run")])
def test_short_run_fails(tmp_path, end, match):
    # 243 ns holds every div edge but not the end of the last window (244.2 ns)
    with pytest.raises(MeasureError, match=match):
        pfd_sign_post.figures(make_run(tmp_path, end=end), VDD)


def test_garbled_nan_or_missing_file_fails(tmp_path):
    folder = make_run(tmp_path)
    path = os.path.join(folder, "pfd_sign_waves.txt")
    garble_line(path, 500, "e", "q")
    with pytest.raises(MeasureError):
        pfd_sign_post.figures(folder, VDD)
    make_run(tmp_path)
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[800].split()
    fields[3] = "nan"
    lines[800] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasureError):
        pfd_sign_post.figures(folder, VDD)
    os.remove(path)
    with pytest.raises(MeasureError):
        pfd_sign_post.figures(folder, VDD)
    result = script(folder)
    assert result.returncode != 0
    assert "pfd_sign_waves.txt" in result.stderr


def test_wrong_columns_fail(tmp_path):
    folder = make_run(tmp_path)
    path = os.path.join(folder, "pfd_sign_waves.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[0] = "time v(refd) v(div) i(vsupply)\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasureError, match="columns"):
        pfd_sign_post.figures(folder, VDD)


def test_missing_log_fails(tmp_path):
    result = script(make_run(tmp_path, log=False))
    assert result.returncode != 0
    assert "run.log" in result.stderr
