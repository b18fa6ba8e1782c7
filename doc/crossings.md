# Crossings

The sign-off corners put slow devices with hot and fast devices with cold. The specification's
ranges also allow the crossings, so each block's shortest bench was run once more at four corners
added in `crossings/rudnel.toml` (which includes `signoff/rudnel.toml`):

| corner | devices | supply | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

`make crossings` runs every bench at every crossing with `signoff sim -j 1`, three runs at a time,
each in its own folder under build/crossings/, and gathers the figure and row lines into
build/crossings/summary.txt. `make crossings CROSSING_BENCHES=vco CROSSINGS=ss_cold` runs one.
It is not part of CI. All figures are from schematics (estimated wire loads), run on 2026-12-22.

## Results

The pump, DTC, PFD, counter, divider and PFD-pump benches ran with `make crossings
CROSSING_BENCHES="pfdcp fcnt dtc cp mmd pfd" CROSSING_JOBS=2`. The pump and PFD-pump benches
finished before the oscillator's bandgap was changed (see the oscillator below); that change
touches only the bias cell's vbp_vco branch, which neither bench loads.

| bench | crossing | figures | rows |
|---|---|---|---|
| pfdcp | ss_cold | ref_spur_dbc -80.71, preset_drift_mv 0.00027, static_offset_ps -2.53, ripple_uv 310 | ref_spur met, preset_hold met |
| pfdcp | ff_hot_low | ref_spur_dbc -79.66, preset_drift_mv 0.0017, static_offset_ps 2.13, ripple_uv 334 | ref_spur met; preset_hold not judged (below) |
| pfdcp | ss_bcs | ref_spur_dbc -75.87, preset_drift_mv 0.00030, static_offset_ps 2.03, ripple_uv 534 | ref_spur met, preset_hold met |
| pfdcp | ff_wcs | ref_spur_dbc -85.57, preset_drift_mv 0.00011, static_offset_ps -0.12, ripple_uv 170 | ref_spur met, preset_hold met |
| cp | ss_cold | mismatch 0.96-2.24 % over 20 samples | cp_mismatch met |
| cp | ff_hot_low | mismatch 1.33-2.67 % | cp_mismatch met |
| cp | ss_bcs | mismatch 1.59-2.42 % | cp_mismatch met |
| cp | ff_wcs | mismatch 0.80-1.99 % | cp_mismatch met |
| dtc | ss_cold | range_ps 1066.5, lsb_ps 8.40, inl_ps 13.9, history_ps 0.935, dly_per_mv -1.84 | dtc_range met, dtc_history met (0.94 of 1 ps) |
| dtc | ff_hot_low | range_ps 669.2, lsb_ps 5.27, inl_ps 2.30, history_ps 0.064, dly_per_mv -0.48 | dtc_range met, dtc_history met |
| dtc | ss_bcs | range_ps 706.7, lsb_ps 5.56, inl_ps 4.22, history_ps 0.643, dly_per_mv -0.95 | dtc_range met, dtc_history met |
| dtc | ff_wcs | range_ps 942.9, lsb_ps 7.42, inl_ps 4.27, history_ps 0.651, dly_per_mv -0.51 | dtc_range met, dtc_history met |
| pfd | ss_cold | min_pulse_ps 234.2, turn_on_ps 156.7, pulse_margin_ps 77.6, skew_ps 2.66 | pfd_pulse_margin met |
| pfd | ff_hot_low | min_pulse_ps 152.2, turn_on_ps 122.9, pulse_margin_ps 37.5, skew_ps 2.06 | pfd_pulse_margin met |
| pfd | ss_bcs | min_pulse_ps 221.1, turn_on_ps 167.6, pulse_margin_ps 53.5, skew_ps 3.09 | pfd_pulse_margin met |
| pfd | ff_wcs | min_pulse_ps 140.1, turn_on_ps 93.6, pulse_margin_ps 49.5, skew_ps 1.59 | pfd_pulse_margin met |
| mmd | ss_cold | count_errors 0, div_delay_ps 432.3, div2_delay_ps 368.5, power_mw 2.59; at 4.2 GHz in, 8 errors in 9 periods (0 at 3.8 and 4.0 GHz in hand runs) | mmd_count met (after the bench's start state, below) |
| mmd | ff_hot_low | count_errors 0 (also at 2.1 GHz), div_delay_ps 285.9, power_mw 2.92 | mmd_count met |
| mmd | ss_bcs | count_errors 0, div_delay_ps 433.4, power_mw 2.63 | mmd_count met |
| mmd | ff_wcs | count_errors 0, div_delay_ps 229.9, power_mw 3.48 | mmd_count met |
| fcnt | ss_cold | count 922 of 921 sent, count_errors 0, hold_errors 0 (hold run at 125 C) | fcnt_count met, fcnt_hold_hot met |
| fcnt | ff_hot_low | count 922 of 922, count_errors 0, hold_errors 0 | fcnt_count met, fcnt_hold_hot met |
| fcnt | ss_bcs | count 922 of 921, count_errors 0, hold_errors 0 | fcnt_count met, fcnt_hold_hot met |
| fcnt | ff_wcs | count 922 of 922, count_errors 0, hold_errors 0 | fcnt_count met, fcnt_hold_hot met |

The fcnt_hold_hot row names 125 C itself, so at the cold crossings its hold run is at 125 C with
the crossing's process, supply and passives.

At ff_hot_low signoff printed preset_hold as "not measured": the figure, 0.0017 mV, is so small
that signoff suspects a unit error and asks for as_printed. The bench prints millivolts, so the
row is met with a large margin there as well.

The divider bench at ss_cold first stopped at its operating point, with ngspice naming the bias
cell's bandgap transistor (xbias.xqg1) only because every node had already gone to NaN. Hand-run
decks (2026-12-22) showed the bias cell alone solves at that corner (vbp_vco 0.546 V, 224 uA, the
same after a 20 us supply ramp), the deck without the bias cell still failed and the deck without
the mmd solved: the 2/3 cells' clocked nodes xa, xb and xm are held only by the leakage of
transistors that are off while the stand-in oscillator rests, too little for ngspice at -40 C. The
bench now gives those nodes a start state for the operating point alone (benches/mmd.sp), and
the run above is with it (build/mmdcold_ss_cold_fix); at tt, ss and ff the mmd bench still
counts without error (div_delay_ps 312.5, 438.3, 227.3). At ss_cold the divider's limit lies
between 4.0 and 4.2 GHz in, above the 1.90 GHz the oscillator reaches there. The loop bench
was not run at the crossings.

## Oscillator

The oscillator bench ran with `make crossings CROSSING_BENCHES=vco` (four crossings, three at a time) after the bandgap start-up
change and the bench's start run were in (see doc/failures.md). The pushing row is read from
20 ns levels, the start and step figures from one run that enables the bias at 1 ns.

| bench | crossing | figures | rows |
|---|---|---|---|
| vco | ss_cold | fout 1.6108-1.9024 GHz, overlap 101.4 %, Kvco 113.2-199.8 MHz/V (flatness 27.6 %), pushing 23.08 MHz/V, step 33.6 MHz/V, start 366.6 ns (0.1 %: 711 ns), drift -7.8 MHz, 1.606 mA | range_low, range_high, band_overlap, pushing, vco_start met |
| vco | ff_hot_low | fout 1.7040-1.9636 GHz, overlap 119.4 %, Kvco 121.0-199.8 MHz/V (14.9 %), pushing 23.45 MHz/V, step 88.2 MHz/V, start 458.8 ns (806.9 ns), drift -16.95 MHz, 2.138 mA | all five met |
| vco | ff_wcs | fout 1.5997-1.8769 GHz, overlap 114.1 %, Kvco 107.9-208.7 MHz/V (23.2 %), pushing 72.18 MHz/V, step 79.6 MHz/V, start 304.5 ns (623.6 ns), drift -21.77 MHz, 1.705 mA | range_low, range_high, band_overlap, vco_start met; pushing missed, listed as crossing_vco_ff_wcs |
| vco | ss_bcs | fout 1.7317-2.0032 GHz, overlap 99.8 %, Kvco 118.5-188.0 MHz/V (12.5 %), pushing 20.85 MHz/V, step 107.1 MHz/V, start 514.0 ns (858.4 ns), drift -11.62 MHz, 2.014 mA | all five met |

At ss_cold the pushing row now holds: 23.1 MHz/V against the 110 MHz/V of the earlier 4.5 ns
levels. The tail itself was not changed, and at 1.11 V it still has only 0.17 V across it; the
core draws 1.583 mA there against 1.649 mA at 1.17 V. At ff_wcs the pushing row is missed: 1.23 to 1.26 V raises the frequency by 2.1 MHz and 1.29 V
lowers it by 6.4 MHz, with a 3 % jump of the core current at 1.29 V. The bandgap's start-up sense
coming partly on at a cold, high supply is suspected but not traced, and the case stays in
signoff/pending as crossing_vco_ff_wcs. The step figure and the Kvco flatness are
not rows. Both miss their aims at some crossings and are listed (vco_pushing_step in
signoff/pending, flatness in doc/failures.md).
