import json
import os
import shutil
import subprocess

import numpy as np
import pytest

from model_scripts import block_binary, load


ms = load("model_measure", "measure.py")

VDD = 1.2
STEP = 5e-12
EDGE = 20e-12


def pulses(time, spans):
    """0 to VDD and back with EDGE ramps centred on each (rise, fall) at VDD / 2."""
    wave = np.zeros_like(time)
    for rise, fall in spans:
        up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / EDGE + 0.5, 0.0, 1.0)
        wave += VDD * (up - down)
    return wave


class Fake:
    """The runner's table and supply, for the parse functions."""

    def __init__(self, tables):
        self.tables = tables
        self.vdd = VDD

    def table(self, name):
        if name not in self.tables:
            raise ms.MeasureError(f"{name}: no such file")
        return self.tables[name]


# ---- div's high time -------------------------------------------------------------------------

CK2 = 556e-12


def div_table(high, delay=300e-12, stop=ms.DIV_STOP):
    time = np.arange(0.0, stop, STEP)
    rises = np.arange(ms.DIV_START, stop, CK2)
    ck2 = pulses(time, [(rise, rise + CK2 / 2) for rise in rises])
    div = pulses(time, [(rises[index] + delay, rises[index] + delay + high) for index in range(0, len(rises), 14)])
    return {"time": time, "v(ck2)": ck2, "v(div)": div}


@pytest.mark.parametrize("high", [600e-12, 4 * CK2])
def test_div_high_time_is_rise_to_fall(high):
    out = ms.div_parse(Fake({"div_chain.dat": div_table(high)}))["div"]
    assert out["delay_s"] == pytest.approx(300e-12, abs=1e-12)
    # a swapped edge would read the low time, 14 periods less the high time
    assert out["high_s"] == pytest.approx(high, abs=1e-12)


def test_div_that_never_falls_fails():
    table = div_table(600e-12)
    table["v(div)"] = np.where(table["time"] > 9e-9, np.maximum(table["v(div)"], VDD), table["v(div)"])
    with pytest.raises(ms.MeasureError):
        ms.div_parse(Fake({"div_chain.dat": table}))


def test_div_table_missing_fails():
    with pytest.raises(ms.MeasureError):
        ms.div_parse(Fake({}))


# ---- the PFD run -----------------------------------------------------------------------------

OUT_DELAY = 200e-12     # input edge to output edge
RESET = 400e-12         # later input to both outputs' fall
FOLLOW = 250e-12        # a following output's fall after its input's


def pfd_table(up_holds, dn_holds, late_offset=-2e-12, broken=None):
    """pfd_waves of an ideal two-flop PFD on the schedule's sources (edges at the sources' mid-points)."""
    refs, divs, ref_widths, div_widths, stop = ms.pfd_sources()
    _, roles = ms.pfd_schedule()
    lag = ms.SOURCE_EDGE
    refd_spans = [(ref + lag, ref + lag + width + lag) for ref, width in zip(refs, ref_widths)]
    div_spans = [(div + lag, div + lag + width + lag) for div, width in zip(divs, div_widths)]
    up, dn, late = [], [], []
    for (r, r_fall), (d, d_fall), role in zip(refd_spans, div_spans, roles):
        late.append((r - 0.3e-9, r + 3.6e-9) if d - r > late_offset else None)
        if role is not None and role[0] == "hold":
            lead_holds, (lead, lead_fall), other = ((dn_holds, (d, d_fall), r) if role[1] == "div"
                                                    else (up_holds, (r, r_fall), d))
            lead_span = (lead + OUT_DELAY, other + RESET if lead_holds else lead_fall + FOLLOW)
            if broken == "stuck":
                lead_span = (lead + OUT_DELAY, stop - 0.1e-9)
            other_span = (other + OUT_DELAY, other + RESET) if lead_holds else None
            if role[1] == "div":
                dn.append(lead_span)
                up.append(other_span or (r + OUT_DELAY, r_fall + FOLLOW))
            else:
                up.append(lead_span)
                dn.append(other_span or (d + OUT_DELAY, d_fall + FOLLOW))
            continue
        later = max(r, d)
        up.append((r + OUT_DELAY, later + RESET))
        dn.append((d + OUT_DELAY, later + RESET))
    time = np.arange(0.0, stop, STEP)
    table = {"time": time, "v(refd)": pulses(time, refd_spans), "v(div)": pulses(time, div_spans),
             "v(up)": pulses(time, up), "v(dn)": pulses(time, dn),
             "v(late)": pulses(time, [span for span in late if span])}
    if broken == "half":
        hold = [index for index, role in enumerate(roles) if role == ("hold", "div")][0]
        moment = divs[hold] + lag + 1.0e-9
        table["v(dn)"] = np.where(np.abs(time - moment) < 0.6e-9, VDD / 2, table["v(dn)"])
    return table


@pytest.mark.parametrize("up_holds, dn_holds", [(1, 1), (0, 0), (1, 0), (0, 1)])
def test_pfd_hold_flags_by_side(up_holds, dn_holds):
    out = ms.pfd_parse(Fake({"pfd_waves.txt": pfd_table(up_holds, dn_holds)}))
    assert out["pfd"]["up_holds"] == up_holds
    assert out["pfd"]["dn_holds"] == dn_holds
    # the earlier figures keep their meaning
    assert out["pfd"]["min_pulse_s"] == pytest.approx(RESET - OUT_DELAY, abs=2e-12)
    assert out["pfd"]["reset_delay_s"] == pytest.approx(RESET, abs=2e-12)


def test_hold_cycles_lead_by_two_ns_with_a_short_pulse():
    refs, divs, ref_widths, div_widths, stop = ms.pfd_sources()
    _, roles = ms.pfd_schedule()
    by_role = {role: index for index, role in enumerate(roles) if role and role[0] == "hold"}
    first, second = by_role[("hold", "div")], by_role[("hold", "refd")]
    assert refs[first] - divs[first] == pytest.approx(ms.HOLD_LEAD)
    assert divs[second] - refs[second] == pytest.approx(ms.HOLD_LEAD)
    assert div_widths[first] + ms.SOURCE_EDGE == pytest.approx(0.6e-9)
    assert ref_widths[second] + ms.SOURCE_EDGE == pytest.approx(0.6e-9)
    assert ref_widths[first] == div_widths[second] == ms.SOURCE_WIDTH
    assert stop >= max(refs + divs) + ms.HOLD_CYCLE - ms.HOLD_LEAD


@pytest.mark.parametrize("broken", ["stuck", "half"])
def test_pfd_output_that_neither_holds_nor_follows_fails(broken):
    with pytest.raises(ms.MeasureError):
        ms.pfd_parse(Fake({"pfd_waves.txt": pfd_table(0, 0, broken=broken)}))


def test_pfd_run_missing_fails():
    with pytest.raises(ms.MeasureError):
        ms.pfd_parse(Fake({}))


def test_holds_without_a_pulse_fails():
    time = np.arange(0.0, 8e-9, STEP)
    quiet = np.zeros_like(time)
    with pytest.raises(ms.MeasureError):
        ms.holds(time, quiet, quiet, (1e-9, 1.6e-9), 3e-9, VDD)
    with pytest.raises(ms.MeasureError):
        ms.holds(time, quiet, quiet, (1.6e-9, 1e-9), 3e-9, VDD)


# ---- the model's PFD in Verilator ------------------------------------------------------------

def test_verilator_is_there():
    # a missing simulator fails here and in the model tests below; it never skips them
    assert shutil.which("verilator"), "verilator is not on PATH"


@pytest.fixture(scope="module")
def pfd_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pfd_tb")
    return folder, block_binary(folder, "pfd", "pfd_tb")


CYCLES = 10


def run_pfd(pfd_binary, pfd, leader="div", cycles=CYCLES):
    """Pump-side up and down time (s) and resets over the cycles: the leader a 0.6 ns pulse, the
    other input 2 ns later and 4 ns high."""
    folder, binary = pfd_binary
    path = folder / f"params_{len(os.listdir(folder))}.json"
    path.write_text(json.dumps({"pfd": pfd}))
    done = subprocess.run([binary, f"+params={path}", f"+leader={leader}", "+pulse_ps=600", "+lead_ps=2000",
                           "+other_ps=4000", f"+cycles={cycles}"], capture_output=True, text=True)
    if done.returncode != 0:
        return None
    words = [line.split() for line in done.stdout.splitlines() if line.startswith("up_ps ")]
    assert len(words) == 1
    return float(words[0][1]) * 1e-12, float(words[0][3]) * 1e-12, int(words[0][5])


# min_pulse above reset_delay: a reset pulse never reaches the pump
FLOPS = {"reset_delay_s": 150e-12, "min_pulse_s": 180e-12}


def test_model_pfd_following_flops_give_up_for_an_early_div(pfd_binary):
    up, dn, resets = run_pfd(pfd_binary, {**FLOPS, "up_holds": 0, "dn_holds": 0})
    # dn follows div's 0.6 ns pulse and up follows refd's 4 ns; they never overlap, so no reset
    assert dn == pytest.approx(CYCLES * (600e-12 - 180e-12), abs=1e-15)
    assert up == pytest.approx(CYCLES * (4000e-12 - 180e-12), abs=1e-15)
    assert up > dn and resets == 0


def test_model_pfd_holding_flops_give_dn_then_reset(pfd_binary):
    up, dn, resets = run_pfd(pfd_binary, {**FLOPS, "up_holds": 1, "dn_holds": 1})
    assert up == 0.0
    assert dn == pytest.approx(CYCLES * (2000e-12 + 150e-12 - 180e-12), abs=1e-15)
    assert resets == CYCLES


@pytest.mark.parametrize("up_holds, dn_holds", [(1, 0), (0, 1)])
def test_model_pfd_flags_act_on_their_own_side(pfd_binary, up_holds, dn_holds):
    # one cycle each way: the leading side's output either holds to the reset or follows its pulse
    flags = {**FLOPS, "up_holds": up_holds, "dn_holds": dn_holds}
    _, dn, _ = run_pfd(pfd_binary, flags, leader="div", cycles=1)
    up, _, _ = run_pfd(pfd_binary, flags, leader="refd", cycles=1)
    holding, following = 2000e-12 + 150e-12 - 180e-12, 600e-12 - 180e-12
    assert dn == pytest.approx(holding if dn_holds else following, abs=1e-15)
    assert up == pytest.approx(holding if up_holds else following, abs=1e-15)


@pytest.mark.parametrize("flags", [{"up_holds": 0.5, "dn_holds": 1}, {"dn_holds": 1}])
def test_model_pfd_garbled_or_missing_flag_fails(pfd_binary, flags):
    assert run_pfd(pfd_binary, {**FLOPS, **flags}) is None
