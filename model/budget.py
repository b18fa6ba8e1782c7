#!/usr/bin/env python3
"""Noise budget by source, loop figures and supply jitter from a params file; every figure an estimate."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise as nz  # noqa: E402
import plot_phase_noise  # noqa: E402


def table(result):
    lines = []
    for point in result["loop"]["points"]:
        lines.append(f"loop at {point['f_out_hz'] / 1e9:.3f} GHz (model): band {point['band']}, vctrl {point['vctrl_v']:.3f} V, "
                     f"Kvco {point['kvco_hz_per_v'] / 1e6:.1f} MHz/V, Icp {point['icp_a'] * 1e6:.1f} uA, "
                     f"bandwidth {point['bw_hz'] / 1e6:.3f} MHz, phase margin {point['pm_deg']:.1f} deg")
    names = list(result["budgets"][0]["rms_s"])
    width = max(len(name) for name in names) + 2
    lines.append("")
    lines.append("random jitter 10 kHz to 40 MHz, ps rms (estimate from .noise and the impulse sensitivity)")
    lines.append("source".ljust(width) + "".join(f"{entry['f_out_hz'] / 1e9:>10.3f} GHz" for entry in result["budgets"]))
    for name in names:
        lines.append(name.ljust(width) + "".join(f"{entry['rms_s'][name] * 1e12:>14.3f}" for entry in result["budgets"]))
    lines.append("total (rss)".ljust(width) + "".join(f"{entry['total_s'] * 1e12:>14.3f}" for entry in result["budgets"]))
    lines.append("DTC rounding, apart".ljust(width)
                 + "".join(f"{entry['quantisation_s'] * 1e12:>14.3f}" for entry in result["budgets"]))
    lines.append("")
    lines.append("supply 3 mV peak at 1 MHz on vdda, ps pk-pk (estimate)")
    for label, key in (("receiver and DTC delay", "reference_s"), ("oscillator pushing", "oscillator_s"),
                       ("sum, in phase", "total_s")):
        lines.append(label.ljust(width) + "".join(f"{supply[key] * 1e12:>14.3f}" for supply in result["supplies"]))
    lines.append("")
    lines.append(f"estimate: jitter {result['jitter_s'] * 1e12:.3f} ps rms (worst, at {result['jitter_at_hz'] / 1e9:.3f} GHz), "
                 f"supply jitter {result['supply_jitter_s'] * 1e12:.2f} ps pk-pk (worst, at "
                 f"{result['supply_at_hz'] / 1e9:.3f} GHz); bandwidth {result['loop']['bw_min_hz'] / 1e6:.3f} to "
                 f"{result['loop']['bw_max_hz'] / 1e6:.3f} MHz, phase margin {result['loop']['pm_deg']:.1f} deg at worst")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json from model/measure.py")
    parser.add_argument("--png", help="phase noise plot by source at the worst frequency")
    parser.add_argument("--run", default="", help="name of the run, for the plot's title")
    options = parser.parse_args()
    params, result = nz.analyse_file(options.params, "budget")
    print(f"noise budget at {params.get('corner', '?')} (model, every figure an estimate)")
    print(table(result))
    if options.png:
        plot_phase_noise.plot_worst(params, result, options.png, options.run)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
