import math

import numpy as np
import pytest

from model_scripts import load


lp = load("model_loop", "loop.py")
ms = load("model_measure", "measure.py")
nz = load("model_noise", "noise.py")

STARTS = (240e-12, 795e-12)
SPANS = (555e-12, 560e-12)
DELAY = (555e-12, 560e-12)
PEAK = (-3.3e3, -2.9e3)          # s/C


def sensitivity(cell, instant, stretch=1.0):
    """A known delay sensitivity, zero at both ends of the kick window unless stretched."""
    span = SPANS[cell]
    return PEAK[cell] * max(0.0, math.sin(math.pi * (instant + 0.25 * span) / (1.2 * span * stretch)))


def kick_edges(scale=1.0, drift=0.0, double_error=0.0, stretch=1.0):
    """Crossings of ref, half and refd on every edge of the schedule, each kick shifting its cell's
    output by scale * charge * sensitivity at the kick's instant after the cell's input."""
    schedule = ms.dtc_kick_schedule()
    _, rises = ms.reference_points(len(schedule), 1.2)
    rows = []
    for index, (rise, kick) in enumerate(zip(rises, schedule)):
        ref = rise + STARTS[0]
        first, second = DELAY[0] + drift * index, DELAY[1]
        if kick is not None:
            fraction, charge = kick
            gain = scale * charge * (1.0 + (double_error if charge > ms.DTC_KICK_Q else 0.0))
            first += gain * sensitivity(0, rise + STARTS[0] + fraction * SPANS[0] - ref, stretch)
            # the second cell's kick sits where the probe edge put it; its input moved with the first's shift
            second += gain * sensitivity(1, rise + STARTS[1] + fraction * SPANS[1] - (ref + first), stretch)
        rows.append([ref, ref + first, ref + first + second])
    return np.array(rows), rises, schedule


def test_kicks_give_the_known_sensitivity():
    edges, rises, schedule = kick_edges()
    cells = ms.kick_sensitivity(edges, rises, schedule, STARTS, SPANS)
    first = cells["dtc_cell1"]
    assert np.allclose(first["instants_s"], [f * SPANS[0] for f in ms.DTC_KICK_FRACTIONS], atol=1e-18)
    assert np.allclose(first["h_s_per_c"], [sensitivity(0, t) for t in first["instants_s"]], rtol=1e-6, atol=1e-3)
    second = cells["dtc_cell2"]
    assert np.allclose(second["h_s_per_c"], [sensitivity(1, t) for t in second["instants_s"]], rtol=1e-6, atol=1e-3)
    assert first["linearity"] == pytest.approx(0.0, abs=1e-6)


def edge_params(cells, white, flicker=None, freq=np.logspace(4, 9, 51)):
    """params.noise.dtc_edge from kick results and a density a + b/f the same at every instant."""
    entry = {}
    for name, cell in cells.items():
        count = len(cell["instants_s"])
        psd = white + (flicker if flicker else 0.0) / freq
        entry[name] = {"instants_s": list(cell["instants_s"]), "h_s_per_c": list(cell["h_s_per_c"]),
                       "freq_hz": freq.tolist(), "psd": [list(psd)] * count, "white_psd": [float(psd[-1])] * count}
    return {"noise": {"dtc_edge": entry}}


def expected_variance(white):
    total = 0.0
    for cell in range(2):
        instants = np.array([f * SPANS[cell] for f in ms.DTC_KICK_FRACTIONS])
        values = np.array([sensitivity(cell, t) for t in instants])
        total += float(np.trapezoid(values ** 2 * white / 2, instants))
    return total


@pytest.mark.parametrize("scale, matches", [(1.0, True), (2.0, False)])
def test_kick_response_gives_the_known_delay_variance(scale, matches):
    white = 8.6e-24
    edges, rises, schedule = kick_edges(scale)
    cells = ms.kick_sensitivity(edges, rises, schedule, STARTS, SPANS)
    variance, _ = nz.dtc_edge(edge_params(cells, white), np.array([1e5, 1e6]))
    # cell 2's instants move with cell 1's shift, a few ps: within 2 % of the variance
    assert (variance == pytest.approx(expected_variance(white), rel=0.02, abs=0)) is matches


@pytest.mark.parametrize("fault, message", [({"scale": -1.0}, "sign"), ({"double_error": 0.2}, "not linear"),
                                             ({"drift": 0.05e-12}, "unkicked"), ({"stretch": 1.5}, "window")])
def test_broken_kick_runs_fail(fault, message):
    # a swapped sign of the shift, a double kick off its single, drifting unkicked edges, a window that misses the edge
    edges, rises, schedule = kick_edges(**fault)
    with pytest.raises(ms.MeasureError, match=message):
        ms.kick_sensitivity(edges, rises, schedule, STARTS, SPANS)


def test_kick_pwl_places_each_charge_after_the_input():
    schedule = ms.dtc_kick_schedule()
    _, rises = ms.reference_points(len(schedule), 1.2)
    text = ms.dtc_kick_pwl(rises, schedule, 1)
    values = {"in1": STARTS[0], "span1": SPANS[0], "kicked": 1.0}
    numbers = [eval(field.strip("{}"), {}, values) for field in text.split()]
    times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    kicks = [(rise, kick) for rise, kick in zip(rises, schedule) if kick is not None]
    assert len(times) == 1 + 3 * len(kicks)
    for index, (rise, (fraction, charge)) in enumerate(kicks):
        start, peak, end = times[1 + 3 * index: 4 + 3 * index]
        assert (start + end) / 2 == pytest.approx(rise + STARTS[0] + fraction * SPANS[0], abs=1e-18)
        assert currents[2 + 3 * index] * (end - start) / 2 == pytest.approx(charge, rel=1e-9, abs=0)


def test_rc_node_gives_kt_over_c():
    # an RC node charging through R: h = -exp(-(tc - t)/tau) / (C slope) before the crossing tc,
    # and the resistor's 4kT/R give kT/C over the slope squared
    kt, r, c = 1.380649e-23 * 300, 2e3, 240e-15
    tau = r * c
    tc = 0.6 * tau
    slope = 1.2 / tau * math.exp(-tc / tau)
    instants = np.linspace(tc - 12 * tau, tc, 4001)
    h = -np.exp(-(tc - instants) / tau) / (c * slope)
    freq = np.logspace(4, 9, 51)
    cell = {"instants_s": instants.tolist(), "h_s_per_c": h.tolist(), "freq_hz": freq.tolist(),
            "psd": [[4 * kt / r] * len(freq)] * len(instants), "white_psd": [4 * kt / r] * len(instants)}
    params = {"noise": {"dtc_edge": {"dtc_cell1": cell, "dtc_cell2": cell}}}
    variance, slow = nz.dtc_edge(params, np.array([1e5, 1e6]))
    assert variance == pytest.approx(2 * kt / c / slope ** 2, rel=1e-3, abs=0)
    assert np.all(slow < 1e-40)
    assert variance > 1e-27


def test_white_and_flicker_apart():
    edges, rises, schedule = kick_edges()
    cells = ms.kick_sensitivity(edges, rises, schedule, STARTS, SPANS)
    grid = np.array([1e5, 1e6])
    white, flicker = 8.6e-24, 2e-18
    plain, plain_slow = nz.dtc_edge(edge_params(cells, white), grid)
    both, slow = nz.dtc_edge(edge_params(cells, white, flicker), grid)
    # the white floor is the density at the top of the sweep, 1 GHz, where the 1/f part adds 2e-27
    assert both == pytest.approx(plain * (1 + flicker / 1e9 / white), rel=1e-9, abs=0)
    assert np.all(plain_slow < 1e-40)
    # each cell's slow delay is the flicker current times the integral of h; the cells add in power
    weights = [float(np.trapezoid(cell["h_s_per_c"], cell["instants_s"])) ** 2 for cell in cells.values()]
    expected = sum(weights) * (flicker / grid - flicker / 1e9)
    assert np.allclose(slow, expected, rtol=1e-3, atol=0)


def test_budget_carries_the_slow_part_as_a_density():
    edges, rises, schedule = kick_edges()
    cells = ms.kick_sensitivity(edges, rises, schedule, STARTS, SPANS)
    grid = np.logspace(4, math.log10(4e7), 200)
    white_only, slow_none = nz.dtc_edge(edge_params(cells, 8.6e-24), grid)
    _, slow = nz.dtc_edge(edge_params(cells, 8.6e-24, 2e-18), grid)
    # white: one per edge at 125 MHz, flat; slow: falls as 1/f, not folded into the per-edge figure
    assert nz.sampled(math.sqrt(white_only), grid)[0] == pytest.approx(2 * white_only / lp.F_REF, rel=1e-9, abs=0)
    assert slow[0] / slow[-1] == pytest.approx((1 / 1e4 - 1 / 1e9) / (1 / 4e7 - 1 / 1e9), rel=0.01)


def test_missing_or_garbled_edge_noise_fails():
    edges, rises, schedule = kick_edges()
    cells = ms.kick_sensitivity(edges, rises, schedule, STARTS, SPANS)
    params = edge_params(cells, 8.6e-24)
    grid = np.array([1e6])
    missing = {"noise": {"dtc_edge": {"dtc_cell1": params["noise"]["dtc_edge"]["dtc_cell1"]}}}
    with pytest.raises(lp.LoopError):
        nz.dtc_edge(missing, grid)
    garbled = edge_params(cells, 8.6e-24)
    garbled["noise"]["dtc_edge"]["dtc_cell2"]["psd"][3] = ["x"] * 51
    with pytest.raises(lp.LoopError):
        nz.dtc_edge(garbled, grid)
    short = edge_params(cells, 8.6e-24)
    short["noise"]["dtc_edge"]["dtc_cell1"]["h_s_per_c"].pop()
    with pytest.raises(lp.LoopError):
        nz.dtc_edge(short, grid)


class FolderRunner:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return str(self.folder / name)

    def table(self, name):
        return ms.wv.read_table(self.path(name))


def test_missing_or_garbled_kick_run_fails(tmp_path):
    runner = FolderRunner(tmp_path)
    with pytest.raises(ms.MeasureError):
        ms.dtcnoise_parse(runner)
    (tmp_path / "dtc_kick_points.txt").write_text(" point in1 span1 in2 span2\n 0 2.4e-10 5.5e-10 x 5.6e-10\n")
    with pytest.raises(ms.MeasureError):
        ms.dtcnoise_parse(runner)
    (tmp_path / "dtc_kick_points.txt").write_text(" point in1 span1 in2 span2\n 0 2.4e-10 5.5e-10 7.9e-10 5.6e-10\n")
    (tmp_path / "dtc_kick.txt").write_text("time v(ref) v(xdtc.half) v(refd)\n0 0 0 0\n1e-9 1.2 1.2 1.2\n")
    with pytest.raises(ms.MeasureError):
        ms.dtcnoise_parse(runner)


def test_missing_or_garbled_node_noise_fails(tmp_path):
    runner = FolderRunner(tmp_path)
    edge = {name: {"bias": [{}, {}]} for name in ms.DTC_CELLS}
    rows = "\n".join(f"{freq:g} 3e-11" for freq in np.logspace(4, 9, 51))
    for name in ms.DTC_CELLS:
        for index in range(2):
            (tmp_path / f"dtc_noise_{name}_{index}.txt").write_text("frequency inoise\n" + rows + "\n")
    found = ms.dtc_noise_parse(runner, edge)["noise"]["dtc_edge"]["dtc_cell2"]
    assert found["white_psd"][1] == pytest.approx(9e-22 * 100, rel=1e-9, abs=0)
    (tmp_path / "dtc_noise_dtc_cell2_1.txt").write_text("frequency inoise\n" + rows.replace("3e-11", "nan") + "\n")
    with pytest.raises(ms.MeasureError):
        ms.dtc_noise_parse(runner, edge)
    (tmp_path / "dtc_noise_dtc_cell2_1.txt").unlink()
    with pytest.raises(ms.MeasureError):
        ms.dtc_noise_parse(runner, edge)
