#!/usr/bin/env python3
"""Closed-loop bench: stand-in fits at the corner, the settling run, ten transistor cycles."""

import argparse
import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor

import measure as wv
from measure import MeasureError
from loop_run import (Bench, FRAC, SIDE_NICE, V_PRESET, WORKERS, chain_cpu, collect, fit_cpu, in_worker,
                      process_tree_cpu, take_priority, target_vco)
from loop_fits import (WARM, WARM_BAND, fit_band, fit_dtc, fit_filter, fit_pulse, fit_pump, fit_tuning_run,
                       lock_point, predict_run, warm_run)
from loop_standin import WINDOW, build_step_bench, model_agreement, model_runner, settle_run, standin_values
from loop_cycles import LOGIC_CORNER, cost_run, lock_run, logic_power, top_lock_point
from loop_hold import hand_over


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cost", type=float, metavar="NS",
                        help="after the fits, run the all-transistor deck for NS ns and print its CPU cost only")
    options = parser.parse_args()
    try:
        # LOOP_FRAC (make loop FRAC=..) runs the settling run alone at another fraction, outside CI
        frac = int(os.environ.get("LOOP_FRAC", FRAC))
        explore = "LOOP_FRAC" in os.environ
        if not 0 < frac < 65536:
            raise MeasureError(f"fraction {frac} lies outside 1..65535")
        bench = Bench()
        target = target_vco(frac)
        print(f"loop bench at {bench.corner}, vdd {bench.vdd} V, fraction {frac}, target {target / 2e9:.6f} GHz out; "
              f"{take_priority()}, side runs {SIDE_NICE} below")
        bench.prepare()
        # the power row adds the logic's power at its corner: its synthesised netlist's power, beside everything else
        if bench.corner == LOGIC_CORNER and not explore and not options.cost:
            logic_side = ThreadPoolExecutor(max_workers=1)
            logic_job = logic_side.submit(in_worker, logic_power, bench)
        else:
            logic_job = None
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        dtc_job = pool.submit(in_worker, fit_dtc, bench)
        # the model's side of the phase step needs the pump and filter at this corner as well
        runner = None if explore or options.cost else model_runner()
        if runner is not None:
            pump_job = pool.submit(in_worker, fit_pump, bench)
            filter_job = pool.submit(in_worker, fit_filter, bench)
            # the pulse fit is long and only the model's side of the step needs it: it runs beside the fits
            side = ThreadPoolExecutor(max_workers=1)
            pulse_job = side.submit(in_worker, fit_pulse, bench)
            # the model's step bench builds in Verilator beside the fits, on one thread
            builder = ThreadPoolExecutor(max_workers=1)
            bench.step_build = builder.submit(in_worker, build_step_bench, runner, bench)
        state = warm_run(bench, WARM_BAND, V_PRESET, WARM, name="warm")
        band = fit_band(bench, target, state)
        coefficients, cvar = fit_tuning_run(bench, band, state, pool)
        vlock, state, coefficients = lock_point(bench, band, coefficients, target, state)
        # the ten cycles' chain (top-deck lock point, then the cycles) starts here; it waits for the
        # DTC's gain, and for the hold run's states, only at the cycles themselves
        ready, handover = Future(), Future()
        if not explore and not options.cost:
            chain_side = ThreadPoolExecutor(max_workers=1)
            lock_job = chain_side.submit(in_worker, lock_run, bench, band, vlock, state, ready, coefficients, target,
                                         handover)
        try:
            dtc, error = collect(dtc_job, "DTC fit")
            if error is not None:
                raise error
            gain_codes = (1 / (target / 2)) / dtc["slope"]
            gain = int(round(gain_codes * 256))
            if not 0 < gain < 1 << 15:
                raise MeasureError(f"DTC gain {gain_codes:.2f} codes a period does not fit 7.8 bits")
            print(f"locked vctrl {vlock:.4f} V from the fit; DTC gain {gain_codes:.3f} codes a period (word {gain})")
            bench.verilog("lock_logic", [("FRAC", FRAC), ("GAIN", gain)], ["lock_logic.sv"])
            ready.set_result((gain, dtc))
            chain = predict_run(bench, band, vlock, state)
            common = standin_values(bench, band, coefficients, cvar, chain, dtc)
            fits_cpu = fit_cpu(bench.cpu)
            wv.emit("cpu_fit_s", fits_cpu, 4)
            if options.cost:
                vtop, offset, div = top_lock_point(bench, band, vlock, state, coefficients, target)
                wv.emit("cpu_per_ns_s", cost_run(bench, band, vtop, state, gain, div, dtc, options.cost * 1e-9, offset),
                        4)
                wv.emit("cpu_cost_s", bench.cpu["cost"], 4)
                return
            # the settling run from the preset, with its phase step after the hold; beside it, the hold
            # run in lock hands its state to the ten cycles
            settle_job = pool.submit(in_worker, settle_run, bench, frac, common, coefficients, chain, dtc, gain,
                                     not explore)
            if not explore:
                hold_job = pool.submit(in_worker, hand_over, bench, common, frac, gain, dtc, vlock, handover)
        except BaseException:
            # the chain's worker must not wait for ever
            for future in (ready, handover):
                if not future.done():
                    future.set_exception(MeasureError("the fits before the ten cycles failed"))
            raise
        failed = []
        result, error = collect(settle_job, "settling run")
        settle, deviation = result if result is not None else (None, None)
        if error is None and settle is None:
            failed.append("the settling run never stayed within 20 ps for 1 us")
        elif error is not None:
            failed.append("the settling run failed")
        if "settle" in bench.cpu:
            wv.emit("cpu_settle_s", bench.cpu["settle"], 4)
        if explore:
            pool.shutdown()
            if settle is None:
                print(f"fraction {frac} at {bench.corner}: no settle, because {failed[0]}", file=sys.stderr)
                sys.exit(1)
            print(f"fraction {frac} at {bench.corner}: settled at {settle * 1e9:.1f} ns (settling run outside CI, "
                  f"stand-in oscillator and dividers, the rest schematic with the drawn cells extracted)")
            return
        if settle is not None:
            wv.emit("settle_ns", settle * 1e9, 5)

        _, error = collect(hold_job, "hold run")
        if error is not None:
            failed.append("the hold run failed")
        if all(name in bench.cpu for name in ("hold_start", "hold")):
            wv.emit("cpu_hold_s", bench.cpu["hold_start"] + bench.cpu["hold"], 4)
        fits = (bench, coefficients, dtc, chain, cvar, *((pump_job, filter_job, pulse_job) if runner else (None,) * 3))
        deviation_pct = model_agreement(runner, deviation, fits, band, vlock, gain)
        if deviation_pct is not None:
            wv.emit("model_dev_pct", deviation_pct, 4)

        cycles, error = collect(lock_job, "ten cycles")
        pool.shutdown()
        if error is not None:
            raise error
        wv.emit("tr_count_errors", cycles["wrong"])
        wv.emit("tr_turn_on_cycles", cycles["turn_on"])
        wv.emit("tr_mean_error_ps", cycles["mean"] * 1e12, 4)
        # the correction and drift describe a loop in lock: its locked cycles' mean inside the settling window
        if abs(cycles["mean"]) <= WINDOW:
            wv.emit("tr_error_ratio", cycles["ratio"], 4)
            wv.emit("tr_drift_ps", abs(cycles["drift"]) * 1e12, 4)
        else:
            failed.append(f"the locked cycles read {cycles['mean'] * 1e12:+.1f} ps on average, outside the "
                          f"{WINDOW * 1e12:.0f} ps window, so tr_error_ratio and tr_drift_ps are not printed")
        wv.emit("late_margin_ns", cycles["late"] * 1e9, 4)
        # the transistor deck's supplies, block by block
        for block, value in cycles["blocks"].items():
            wv.emit(f"power_{block}_mw", value, 4)
        wv.emit("supply_mw", cycles["power"], 4)
        if logic_job is not None:
            logic, error = collect(logic_job, "logic power")
            if error is None:
                wv.emit("logic_mw", logic, 4)
                wv.emit("power_mw", cycles["power"] + logic, 4)
            else:
                failed.append("the logic's power failed, so power_mw is not printed")
        cycles_cpu = sum(bench.cpu[name] for name in bench.cpu if name.startswith("top") or name == "lock")
        wv.emit("cpu_tr_s", cycles_cpu, 4)
        # the rest of the process tree: the model's side fits, its build and step, the logic's power,
        # the placement runs and the bench itself, so that the cpu_*_s lines add up to the bench's CPU
        counted = fits_cpu + bench.cpu.get("settle", 0.0) + bench.cpu.get("hold_start", 0.0) + \
            bench.cpu.get("hold", 0.0) + cycles_cpu
        rest = process_tree_cpu() - counted
        if rest >= -1.0:
            wv.emit("cpu_rest_s", max(rest, 0.0), 4)
        else:
            failed.append(f"the runs' CPU ({counted:.0f} s) exceeds the process tree's by {-rest:.0f} s")
        try:
            settling, top = chain_cpu(bench.cpu)
            print(f"chain: fits then the settling run {settling:.0f} CPU s, fits then the top-deck strand {top:.0f} "
                  f"CPU s; the longer is {max(settling, top) / 60:.1f} CPU minutes")
            wv.emit("chain_min", max(settling, top) / 60, 4)
        except MeasureError as error:
            failed.append(f"the chain's CPU is not known: {error}")
        if failed:
            print("loop bench: " + "; ".join(failed))
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
