import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_fits  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_fit_and_solve_tuning():
    volts = np.array([0.40, 0.50, 0.60, 0.70, 0.80])
    freqs = 3.58e9 + 150e6 * (volts - 0.6) - 20e6 * (volts - 0.6) ** 2
    coefficients = loop_fits.fit_tuning(volts, freqs)
    assert coefficients[0] == pytest.approx(3.58e9, rel=1e-9)
    assert coefficients[1] == pytest.approx(150e6, rel=1e-6)
    assert coefficients[2] == pytest.approx(-20e6, rel=1e-5)
    assert loop_fits.solve_tuning(coefficients, 3.6e9) == pytest.approx(0.7358, abs=2e-4)
    with pytest.raises(MeasureError):
        loop_fits.solve_tuning(coefficients, 4.2e9)
    with pytest.raises(MeasureError):
        loop_fits.fit_tuning(volts, freqs[::-1])



def test_secant_step_moves_onto_the_target():
    coefficients = [3.6e9, 150e6, 0.0, 0.0]
    # first step on the fit: 1.5 MHz fast at 0.5 V on a 150 MHz/V line is 10 mV lower
    assert loop_fits.secant_step([(0.5, 3.5865e9)], 3.585e9, coefficients) == pytest.approx(0.49, abs=1e-9)
    assert loop_fits.secant_step([(0.5, 3.5835e9)], 3.585e9, coefficients) == pytest.approx(0.51, abs=1e-9)
    # the warm tank moved 0.6 MHz for those 10 mV (60 MHz/V): the next step uses that slope
    points = [(0.5, 3.5865e9), (0.49, 3.5859e9)]
    assert loop_fits.secant_step(points, 3.585e9, coefficients) == pytest.approx(0.475, abs=1e-9)
    # the same two runs in the other order give the same slope
    assert loop_fits.secant_step(points[::-1], 3.585e9, coefficients) == pytest.approx(0.5 - 1.5e6 / 60e6, abs=1e-9)
    # a secant that reads backwards is held at a quarter of the fitted slope
    backwards = [(0.5, 3.5865e9), (0.49, 3.5870e9)]
    assert loop_fits.secant_step(backwards, 3.585e9, coefficients) == pytest.approx(0.49 - 2e6 / 37.5e6, abs=1e-9)
    with pytest.raises(MeasureError):
        loop_fits.secant_step([(0.5, 3.5865e9)], 3.585e9, [3.6e9, -150e6, 0.0, 0.0])


FILTER = """.subckt lf v1 vctrl pre0 pre1 vdda vssa
XR1 v1 vc vssa rppd w=1u l=50.03u m=1 b=0
XC1a vc vssa cap_cmim w=70.66u l=70.66u m=1
XC1b vc vssa cap_cmim w=70.66u l=70.66u m=1
XC2 v1 vssa cap_cmim w=25.64u l=25.64u m=1
XR3 v1 vctrl vssa rppd w=1u l=31.84u m=1 b=0
XC3 vctrl vssa cap_cmim w=18.02u l=18.02u m=1
CW1 v1 vssa 10f m=1
XMI0p p0b pre0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_filter_values_by_node():
    elements = loop_fits.filter_elements(FILTER)
    assert [name for _, name, *_ in elements] == ["XR1", "XC1a", "XC1b", "XC2", "XR3", "XC3", "CW1"]
    parts, resistors, capacitors = loop_fits.probe_lines(elements)
    assert "XR1_probe p_xr1 0 0 rppd w=1u l=50.03u m=1 b=0" in parts
    assert "XC2_probe p_xc2 0 cap_cmim w=25.64u l=25.64u m=1" in parts
    assert resistors.count("echo") == 2 and capacitors.count("echo") == 5
    text = ("resistor xr1 12900\nresistor xr3 8250\ncapacitor xc1a 1.5e-11\ncapacitor xc1b 1.5e-11\n"
            "capacitor xc2 0.99e-12\ncapacitor xc3 0.49e-12\ncapacitor cw1 1e-14\n")
    values = loop_fits.filter_values(elements, text)
    assert values == pytest.approx({"r1": 12900, "c1": 3e-11, "c2": 1e-12, "r3": 8250, "c3": 0.49e-12})
    # R1 and R3 swapped in the cell are still told apart by their nodes
    swapped = FILTER.replace("XR1 v1 vc", "XR1 v1 vctrl").replace("XR3 v1 vctrl", "XR3 v1 vc")
    swapped_values = loop_fits.filter_values(loop_fits.filter_elements(swapped), text)
    assert swapped_values["r1"] == pytest.approx(8250) and swapped_values["r3"] == pytest.approx(12900)
    with pytest.raises(MeasureError):
        loop_fits.filter_values(elements, text.replace("capacitor xc3 0.49e-12\n", ""))
    with pytest.raises(MeasureError):
        loop_fits.filter_elements(FILTER.replace(".subckt lf", ".subckt other"))
