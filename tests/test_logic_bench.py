import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402
import reset  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def params(lsb=6.2e-12, drift=-60e3, kvco=150e6):
    bands = [{"band": b, "vctrl": [0.4, 0.5, 0.6, 0.7, 0.8],
              "f_osc_hz": [3.4e9 + kvco * (v - 0.6) for v in [0.4, 0.5, 0.6, 0.7, 0.8]]} for b in range(16)]
    return {"vco": {"bands": bands, "drift_hz_per_k": drift},
            "cp": {"iup_a": [200e-6, 200e-6], "idn_a": [200e-6, 200e-6]},
            "bbpd": {"offset_s": 0.0},
            "dtc": {"delay_s": [150e-12 + lsb * code for code in range(128)]}}


def test_reset_count_is_read():
    assert reset.unknowns("x\nlogic.reset_unknowns = 3\n$finish called at 5\n") == 3
    assert reset.unknowns("logic.reset_unknowns = 0\n$finish called at 5\n") == 0


@pytest.mark.parametrize("text", ["", "logic.reset_unknowns = 2\n", "logic.reset_unknowns = two\n$finish called",
                                  "logic.reset_unknowns = 1\nlogic.reset_unknowns = 0\n$finish called"])
def test_reset_garbled_fails(text):
    with pytest.raises(MeasureError):
        reset.unknowns(text)


def test_failures_are_read():
    assert logic.failures("ok a\nFAIL b\nfailures 1\n- logic_tb.sv:3: Verilog $finish\n") == 1
    assert logic.failures("failures 0\n$finish\n") == 0


@pytest.mark.parametrize("text", ["", "failures 0\n", "failures x\n$finish", "failures 1\nfailures 0\n$finish"])
def test_failures_garbled_fails(text):
    with pytest.raises(MeasureError):
        logic.failures(text)


@pytest.mark.parametrize("lsb", [6.2e-12, 3.1e-12, 8.7e-12])
def test_ideal_gain(lsb):
    period = 1 / (125e6 * (14 + 26214 / 65536))
    assert logic.ideal_gain(params(lsb)) == pytest.approx(period / lsb, rel=1e-6)


def test_ideal_gain_uses_the_middle_slope():
    # a DTC twice as steep outside codes 20..108 must not move the gain
    p = params()
    delay = np.array(p["dtc"]["delay_s"])
    codes = np.arange(128)
    delay = delay + np.where(codes > 108, (codes - 108) * 6.2e-12, 0) - np.where(codes < 20, (20 - codes) * 6.2e-12, 0)
    p["dtc"]["delay_s"] = list(delay)
    assert logic.ideal_gain(p) == pytest.approx(555.56e-12 / 6.2e-12, rel=1e-3)


def test_ideal_gain_garbled_fails():
    p = params()
    p["dtc"]["delay_s"] = p["dtc"]["delay_s"][::-1]
    with pytest.raises(MeasureError):
        logic.ideal_gain(p)


def test_variants():
    out = logic.variants(params())
    assert out["offset_plus"]["bbpd"]["offset_s"] == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert out["offset_minus"]["bbpd"]["offset_s"] == pytest.approx(-3e-12, rel=1e-6, abs=0)
    plus, minus = out["mismatch_plus"]["cp"], out["mismatch_minus"]["cp"]
    assert (plus["iup_a"][0] - plus["idn_a"][0]) / 200e-6 == pytest.approx(0.03)
    assert (minus["iup_a"][0] - minus["idn_a"][0]) / 200e-6 == pytest.approx(-0.03)
    delay = out["dtc_short"]["dtc"]["delay_s"]
    assert delay[-1] - delay[0] == pytest.approx(450e-12, rel=1e-6, abs=0)
    assert out["design"]["bbpd"]["offset_s"] == 0.0


def test_variants_short_table_fails():
    p = params()
    p["dtc"]["delay_s"] = p["dtc"]["delay_s"][:127]
    with pytest.raises(MeasureError):
        logic.variants(p)


@pytest.mark.parametrize("drift", [-60e3, 60e3])
def test_temperature_steps(drift):
    small, big = logic.temperature_steps(params(drift=drift))
    assert small == pytest.approx(98.0)
    assert big == pytest.approx(0.7 * 150e6 / 60e3)
    small, big = logic.temperature_steps(params(drift=drift * 20))
    assert small == pytest.approx(0.15 * 150e6 / 1.2e6)


def test_temperature_without_drift_fails():
    with pytest.raises(MeasureError):
        logic.temperature_steps(params(drift=0.0))


def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic.sources(str(tmp_path))


def test_reset_test_passes_and_catches_a_missing_reset(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not on PATH"
    assert reset.run(str(tmp_path)) == 0
    # the same test on a copy whose preset register has no reset value
    broken = tmp_path / "broken"
    shutil.copytree(os.path.join(ROOT, "rtl"), broken / "rtl")
    shutil.copytree(os.path.join(ROOT, "tests"), broken / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    text = (broken / "rtl" / "seq.sv").read_text()
    assert "            pre          <= 2'd0;\n" in text
    (broken / "rtl" / "seq.sv").write_text(text.replace("            pre          <= 2'd0;\n", "", 1))
    out = tmp_path / "out"
    out.mkdir()
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out / "t.vvp"), *sorted(str(p) for p in (broken / "rtl").glob("*.sv")),
                           str(broken / "tests" / "reset_tb.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(out / "t.vvp")], check=True, capture_output=True, text=True).stdout
    assert reset.unknowns(log) >= 2


def test_sweep_masks():
    p = params()
    p["lf"] = {"preset_v": [0.45, 0.6, 0.75]}
    # band b counts 900 + 10 b at 0.6 V
    for curve in p["vco"]["bands"]:
        f_mid = (900 + 10 * curve["band"]) * 125e6 * 2 / 64
        curve["f_osc_hz"] = [f_mid + 150e6 * (v - 0.6) for v in curve["vctrl"]]
    rows = logic.sweep(p)
    assert len(rows) == 65 and rows[0][0] == 41943
    for word, mask in rows:
        target = 64 * (14 + word / 65536)
        nearest = min(range(16), key=lambda b: abs(900 + 10 * b - target))
        assert mask & (1 << nearest)
        # a band more than two counts farther than the nearest is never accepted
        for band in range(16):
            if abs(900 + 10 * band - target) > abs(900 + 10 * nearest - target) + 2:
                assert not mask & (1 << band)
    # 41943 is 936.96 counts: band 4 (940) only
    assert rows[0][1] == 1 << 4


def test_sweep_missing_band_fails():
    p = params()
    p["lf"] = {"preset_v": [0.45, 0.6, 0.75]}
    p["vco"]["bands"] = p["vco"]["bands"][:15]
    with pytest.raises(MeasureError):
        logic.sweep(p)


def test_wrong_band():
    p = params()
    p["lf"] = {"preset_v": [0.45, 0.6, 0.75]}
    # bands 1 % apart at 0.6 V, each tuning +-0.5 % over its curve
    for curve in p["vco"]["bands"]:
        f_mid = 3.3e9 * 1.01 ** curve["band"]
        curve["f_osc_hz"] = [f_mid * (1 + 0.025 * (v - 0.6)) for v in curve["vctrl"]]
    target = 2 * 125e6 * (14 + 26214 / 65536)
    nearest = min(range(16), key=lambda b: abs(3.3e9 * 1.01 ** b - target))
    band, steps = logic.wrong_band(p)
    assert max(p["vco"]["bands"][band]["f_osc_hz"]) < 0.99 * target
    assert max(p["vco"]["bands"][band + 1]["f_osc_hz"]) >= 0.99 * target
    assert steps == nearest - band and steps >= 2
    p["vco"]["bands"] = [dict(c, f_osc_hz=[target] * 5) for c in p["vco"]["bands"]]
    with pytest.raises(MeasureError):
        logic.wrong_band(p)
