#!/usr/bin/env python3
"""Nominal design values for the model, in the layout of params.json (for benches with no corner).

The values are the architecture's targets, not measurements: the logic bench and the C bring-up
run on them. Every corner run of the model bench measures its own blocks instead.
Usage: python3 model/design_values.py OUT.json [--dtc-range-ps 787]
"""

import argparse
import json
import math

VDD = 1.2
TEMP_C = 27.0
V_MID = 0.6

# oscillator: 16 bands of 1.01 steps from 3.33 GHz at 0.6 V, 150 MHz/V with a little droop at the ends
BANDS = 16
F_LOW = 3.33e9
BAND_STEP = (3.87e9 / 3.33e9) ** (1 / 15)
KVCO = 150e6
KVCO_CURVE = -60e6           # Hz/V^2 about 0.6 V
VCTRL_POINTS = [0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9]
PUSHING = 20e6               # Hz/V at the oscillator
DRIFT = -60e3                # Hz/K at fixed vctrl and band

# pump: 8 units of 25 uA at the reset code, flat over 0.3-0.9 V, falling to zero at the rails
UNIT = 25e-6
VOUT_POINTS = [0.0, 0.1, 0.2, 0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9, 1.0, 1.1, 1.2]
LEAK = 20e-12

# rx and DTC: 150 ps at code 0, 6.2 ps a code, 2 ps of bowed INL
DTC_START = 150e-12
DTC_LSB = 6.2e-12
DTC_BOW = 2e-12


def edge_roll(v, low=0.25, high=0.95, width=0.05):
    """Share of the full pump current left near the rails."""
    fall_low = 1 / (1 + math.exp(-(v - low) / width))
    fall_high = 1 / (1 + math.exp((v - high) / width))
    return fall_low * fall_high


def band_curve(band):
    centre = F_LOW * BAND_STEP ** band
    scale = centre / 3.6e9
    volts = VCTRL_POINTS
    freqs = [centre + scale * (KVCO * (v - V_MID) + KVCO_CURVE * (v - V_MID) ** 2) for v in volts]
    return {"band": band, "vctrl": volts, "f_osc_hz": freqs}


def design_values(dtc_range_ps=None):
    lsb = DTC_LSB if dtc_range_ps is None else dtc_range_ps * 1e-12 / 127
    delays = [DTC_START + code * lsb + DTC_BOW * math.sin(math.pi * code / 127) for code in range(128)]
    return {
        "corner": "design",
        "vdd": VDD,
        "temp_c": TEMP_C,
        "vco": {
            "bands": [band_curve(band) for band in range(BANDS)],
            "pushing_hz_per_v": PUSHING,
            "drift_hz_per_k": DRIFT,
            "isf": {"gamma_rms": 0.45, "gamma_dc": 0.05},
        },
        "cp": {
            "vout": VOUT_POINTS,
            "iup_a": [8 * UNIT * edge_roll(v) * (1 + 0.004 * (v - V_MID)) for v in VOUT_POINTS],
            "idn_a": [8 * UNIT * edge_roll(v) * (1 - 0.004 * (v - V_MID)) for v in VOUT_POINTS],
            "unit_a": UNIT,
            "leak_a": LEAK,
            # the design's pump passes its DC current in every pulse
            "pulse_s": [25e-12, 100e-12, 300e-12],
            "pulse_up": [1.0, 1.0, 1.0],
            "pulse_dn": [1.0, 1.0, 1.0],
        },
        "lf": {"r1": 11.6e3, "c1": 30e-12, "c2": 1.0e-12, "r3": 8.3e3, "c3": 0.8e-12,
               "preset_v": [0.45, 0.6, 0.75]},
        "dtc": {"delay_s": delays, "supply_s_per_v": -1.2e-9},
        "rx": {"supply_s_per_v": -0.3e-9},
        # flops that hold their state until the reset
        "pfd": {"reset_delay_s": 150e-12, "min_pulse_s": 60e-12, "up_holds": 1, "dn_holds": 1},
        # late = 1 when div rises after refd (xschem/bbpd.sch)
        "bbpd": {"offset_s": 0.5e-12, "window_s": 1e-12, "late_when_div_late": 1},
        # div high for about one ck2 period
        "div": {"delay_s": 220e-12, "high_s": 600e-12},
        "div2": {"delay_s": 35e-12},
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--dtc-range-ps", type=float, help="DTC range, code 127 less code 0 (default 787 ps)")
    options = parser.parse_args()
    with open(options.out, "w") as handle:
        json.dump(design_values(options.dtc_range_ps), handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
