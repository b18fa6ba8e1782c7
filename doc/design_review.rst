Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete
failing case; the fix went into the architecture. The last column names the test or run that now
covers the finding, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Target 3.66 GHz, band 8 at 3.606 GHz counted over 32 cycles reads "not slow" in about half
       the starts; plain binary search ends one band low, vctrl up to 0.99 V.
     - serious
     - ck2 counted in the fcnt block over 64 reference cycles, threshold half a step below the
       target, four decisions and a fifth nearest-band comparison.
     - fcnt bench (row fcnt_count) shows the counter at 1.8 GHz. The logic bench's search_sweep
       case runs the band search over 65 targets (the 3.66 GHz case first) and keeps the nearest
       band every time; its cold starts lock at 0.549-0.664 V (model, design values). The model
       bench's cold-start sweep (both ends, 1.8 GHz and every band edge, two start phases) locks
       in the nearest band at tt, ss and ff.
   * - DR-2
     - Band one step off, vctrl railed: the output sits 1.4 % low and a windowed count still
       declares lock.
     - serious
     - Cumulative ref minus div count; lock after 1024 cycles without a slip, loss of lock on a
       move of 2; lock-wait timeout and LOCK_FAIL.
     - rtl/lockdet.sv keeps the cumulative count difference (div count Gray-coded into ref,
       sampled on the falling ref edge). Logic bench cases band_off, slip, temp_lose and the
       +1.4 % hop of frac_hop. The band_off case uses a band three steps low, because with the
       design values a band one step off still reaches the target at about 0.83 V and locks;
       vctrl rails, lock is never declared and LOCK_FAIL sets after three timeouts. Loss of lock
       fires on any move of the count while locked, stricter than the move of 2 planned.
   * - DR-3
     - A div-clocked flop samples late from edge k or k-1, so LMS pairs it with the wrong residue
       and g runs to a clamp.
     - serious
     - late captured on the falling edge of ref, taken into div a cycle later, sgn(r - 1/2)
       delayed to match; LMS only while locked.
     - rtl/lms.sv; logic bench cases lms_high and lms_low (gain preset 30 % off converges to
       89.60 and 89.61 codes against 89.61); the planted fault lms_late_lag (tests/faults) is
       caught by the logic bench with 11 failed checks.
   * - DR-4
     - A band-indexed Icp table serves the wrong entry across corners: fc 2.62-2.71 MHz at ff,
       1.35 MHz at ss.
     - moderate
     - No table; Icp stays at its reset value and Kvco is held flat.
     - Model bench, rows bandwidth and phase_margin at tt, ss and ff with Icp at its reset value,
       and the bandwidth's extremes over the cold-start targets as extra figures (1.90-2.33 MHz
       over the three corners). The vco bench prints Kvco over 0.4-0.8 V at each corner; it is
       not flat to the plan's ±10 % (about ±16-18 %), which the model's sweep shows the
       bandwidth row tolerates.
   * - DR-5
     - code = round(g(1 - r)) moves the mean delay with g, so LMS steps ramp the output by up to
       197 ppm.
     - moderate
     - Centred code 64 + round(g(1/2 - r)) in rtl/accum.sv.
     - tests/test_loop_accum.py runs accum.sv in Icarus and checks the mean code stays 64 for
       several g. The model's cold-start runs drive the same accum.sv under LMS.
   * - DR-6
     - Fits, model and loop in one script take 38 minutes a corner.
     - serious
     - Model and loop are separate benches; the phase step folds into the settling run's last
       microsecond; runs are cut at settle plus 1 us; every run prints its CPU seconds.
     - Changed again after the first loop (RL-6). The loop bench prints the CPU seconds of its
       fits, settling, phase-step and ten-cycle runs, the other command benches print cpu_s, the
       deck benches ngspice's elapsed time as elapsed_s (the installed ngspice gives no CPU time),
       and CI prints every bench's time, the critical path and its own CPU. doc/loop_cost.md records the
       all-transistor cost (2.53 CPU s a simulated ns at tt), which rules out a full settle on
       transistors. The model bench takes 664-741 CPU s a corner, most of it in its block decks.
   * - DR-7
     - During band search the pump averages plus or minus Icp/2 into v1 and moves vctrl by about
       a band.
     - serious
     - PFD enable holds both flops reset until the search ends; the ladder is sized against
       leakage only.
     - pfdcp bench, row preset_hold (vctrl within 10 mV of the preset for 2 us with ref and div
       1 % apart) at tt, ss and ff.
   * - DR-8
     - The supply-jitter budget counted the oscillator's pushing at 3 ps instead of 4.4-6.2 ps.
     - moderate
     - Budget recomputed to 18 ps; pushing is a printed vco-bench figure with an 80 MHz/V limit.
     - Replaced by RL-1: the vco bench's pushing row (at most 40 MHz/V) and the model bench's
       supply_jitter row at tt, ss and ff.
   * - DR-9
     - Phase margin left out the PFD's sampling delay (2.9 degrees at 2 MHz).
     - moderate
     - The model includes exp(-sT/2) and the DTC and divider delays.
     - model/loop.py puts the PFD's sampling delay T/2 and the div2 and mmd delays into the open
       loop; rows bandwidth and phase_margin of the model bench (the DTC's delay lies in the
       reference path, outside the loop).
   * - DR-10
     - Pump mismatch and BBPD offset give sign-sign LMS a dead zone of about 15 ps; the
       DTC_RANGE rule never fires.
     - moderate
     - DTC_RANGE by counter; pump systematic mismatch at most 1 % at the lock point and BBPD
       offset at most 2 ps.
     - cp bench prints the mismatch over 0.35-0.85 V with 20 mismatch samples; the pfdcp bench
       prints the static offset (2.1, 3.6 and 0.0 ps at tt, ss and ff after the park fix, as a
       printed figure without a row; its 50 ps step makes it good to about 7 ps, and hand runs
       at a 5 ps step read -0.4, -0.3 and -3.8 ps). The BBPD check deck read offsets of -2.9 to 0 ps over six
       mismatch samples. Logic bench: the DTC_RANGE counter flags a 450 ps DTC (case dtc_range), and with ±3 ps BBPD
       offset and ±3 % pump mismatch the gain settles at 89.66-90.88 codes without it. The
       bring-up cases are not written yet.

Second review of the plan
-------------------------

Three further cases were found by reading the plan and the specification. Each was checked with
the shortest run that could show it, where the part exists; the rule for a part not built yet is
written into its entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A FRAC write while locked moves the output by up to 12 MHz without a cycle slip, so lock
       detection sees nothing and the pump is driven past 0.85 V (24 MHz at 150 MHz/V from
       0.74 V); further steps run it to the rail. Every row passes, because each target is
       reached from a fresh band search.
     - serious
     - An accepted FRAC write clears locked and restarts the band search from the preset; a
       model case hops and steps FRAC while locked and holds vctrl within 0.4-0.8 V.
     - The plan changed after the first loop (RL-3): a write within 0.65 of a band step of the
       chosen band's count is hitless, one farther away clears locked, parks LMS and restarts
       the search. Logic bench cases frac_hop (+12 MHz hitless; -12 MHz and +1.4 % re-search and
       relock in 12.1 us), frac_step (1.9 kHz steps to both window edges never drop locked,
       vctrl 0.467-0.775 V) and frac_in_search (model, design values).
   * - R2-2
     - The TSPC counter's stored nodes float; fast silicon at 125 °C leaks them away while the
       slow bits wait and after en falls, so a wrong count picks the wrong band.
     - serious
     - Shown by the fcnt bench at ff, 1.26 V, 125 °C: 410 counted of 922 and the held word lost
       within 400 ns. The one undriven node of each stage (n1) now has a keeper gated by q.
     - fcnt bench: full 64-period count and a 1 us hold, rows fcnt_count and fcnt_hold_hot
       (125 °C at every corner).
   * - R2-3
     - Timing the logic at the 8 ns reference period passes a 7.5 ns multiply-and-round path at
       ss, but a divide-by-14 period at 1.845 GHz is 7.59 ns and the next reference edge enters
       the DTC 6.8 ns after div, so the DTC loads switch while the edge passes.
     - serious
     - The code now reaches the DTC through a register on the falling edge of ref
       (rtl/accum.sv), so it changes only while ref is low; the loop bench showed a second refd
       edge at ff when it changed about 100 ps after div. The flow must constrain div at its
       shortest period (7.5 ns or less), the div-to-falling-ref register path (about 1.9 ns in
       lock at ss) and the code pins to settle within 4 ns of the falling ref edge.
     - The retiming: tests/test_loop_accum.py and the loop bench. The constraints: none yet, the
       flow is not written; the rule stands in the pending entry flow_div_timing. The loop
       bench's logic runs without gate delays, so it cannot show a late code.

Review after the first loop
---------------------------

The first loop's measured figures changed the plan in five places, and the changed plan was read
once more against the specification. The findings and the runs that now cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - Pushing of 120-213 MHz/V gives 31-44 ps pk-pk from the oscillator alone for 3 mV at 1 MHz.
     - serious
     - Tail and varactor bias taken from a bandgap-referenced source instead of vdda; pushing
       row at 40 MHz/V.
     - vco bench row pushing at tt, ss and ff (settled pushing 5.6, 4.4 and 15.5 MHz/V in the
       last hand runs); model bench row supply_jitter. Not closed: 100 ns after a supply step the
       oscillator reads 59-78 MHz/V, because the bandgap loop takes about 200 ns to correct the
       tail, and the model uses the settled figure (pending entry vco_pushing_step).
   * - RL-2
     - A constant-gm tail swaps the supply term for a temperature term of 76-135 MHz.
     - serious
     - No constant-gm tail; the vco bench prints the drift at fixed vctrl and band from -40 to
       125 °C.
     - vco bench figure drift_mhz (-14.5, -8.8 and -22.4 MHz at tt, ss and ff in the last hand
       runs); logic bench cases temp_hold and temp_lose (model, design values).
   * - RL-3
     - A 0.4-step hitless FRAC window re-searches after the first 1.9 kHz step.
     - serious
     - Window of 0.65 of a band step about the chosen band's own count.
     - Logic bench cases frac_hop, frac_step and frac_in_search (see R2-1).
   * - RL-4
     - A 4-code DTC step as the model comparison measures the residue pattern.
     - serious
     - A separate phase-step run from lock with a 100 ps reference step; each residue phase's
       pre-step error subtracted; five-cycle means over the first microsecond.
     - Loop bench figure model_dev_pct, row model_agreement at tt, ss and ff.
   * - RL-5
     - The ten cycles read the residue pattern as drift.
     - moderate
     - Drift and correction from cycles of the same residue phase, judged on ten locked cycles
       that follow 30 cycles after the PFD's turn-on (the pump and its bias move vctrl 20 mV
       as they leave idle); the lock-point runs start the filter's v1 where vctrl's mean sits
       after the tank's start (doc/failures.md, "Ten cycles not still at tt").
     - Loop bench figure tr_drift_ps (project row lock_drift) and row lock_correct.
   * - RL-6
     - Fits, settling and ten cycles in series take 24-36 minutes a corner.
     - moderate
     - Fits as parallel one-thread runs, then the settling, phase-step and ten-cycle runs side
       by side.
     - CI's bench times and critical path (.ci/run prints them).
   * - RL-7
     - Kvco flat only to ±22 % stacks the bandwidth spread to ±35 %.
     - moderate
     - Kvco flatness kept as a requirement; the model prints the bandwidth's extremes over its
       cold-start targets.
     - Model bench: 1.90-2.33 MHz over the cold-start targets at tt, ss and ff, inside the
       row's 1.4-2.6 MHz. Flatness is still about ±15-19 % (vco bench); three attempts are
       recorded in doc/failures.md.
   * - RL-8
     - Lock never settles at ss: one residue phase at +20 to +35 ps and a stand-in divider slip.
     - serious
     - The settling run's time step is held to 10 ps while a reference edge crosses the
       receiver and DTC (a probe that draws no current), and the DTC's plates are reset while
       their bit is off; the run does not tell which of the two cured it. The stand-in
       divider's slip was traced to the bridge that digitises the stand-in oscillator (a
       sample cut just past a falling crossing read high); it now switches 1 uV below zero,
       and a slip is judged from the analog div edges.
     - Loop bench row lock_settle at tt, ss and ff.
   * - RL-9
     - At other fractions, codes in one band about 17 codes wide read +21 to +50 ps.
     - serious
     - A plate left floating while its bit was off kept the charge of earlier codes; every plate
       is now reset while its bit is off.
     - DTC bench row dtc_history (worst change of a code's delay with the previous code, 0.26,
       0.70 and 0.40 ps at tt, ss and ff in the DTC's hand runs); `make loop CORNER=tt
       FRAC=39630` settled in 582 ns with every cycle from 800 ns on inside -5.5 to +8.6 ps
       (doc/loop_cost.md).
   * - RL-10
     - The oscillator's bandgap, started from its enable, settles with its diodes nearly off at
       tt 1.14 V, at ff and at ss -40 °C; the oscillator then runs up to 41 MHz high. No bench
       saw it, because each took its operating point with the enable already high.
     - serious
     - Bandgap amplifier input pair made unequal (5 against 4 um) so that at equal inputs the
       loop climbs out of the low state; resistors lengthened to keep the current.
     - vco bench start run from the enable (row vco_start, at most 1 us) at every corner, and
       the four crossings in doc/crossings.md.

Review of the drawn pump and bias
---------------------------------

The pump and its bias were drawn (layout/cp.tcl, layout/bias.tcl) and read against the
schematic's matching and headroom cases. What each case rests on, and the run that covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or drawing rule
     - Covered by
   * - LY-1
     - A gradient across the mirror rows (oxide, stress, temperature) moves the down stack
       against its copy, or the up stack against the pmos reference, and unbalances the pump.
     - serious
     - Each matched device drawn as two halves in common-centroid order (copy0 down0 ref down1
       copy1; ref0 up0 up1 ref1) in rows of equal finger width, dummies at both ends, one
       guard ring a mirror group.
     - Not simulated: ngspice's mismatch samples are random device mismatch, with no gradient,
       so the common centroid's benefit is a drawing rule here, not a figure. The random part is
       the row cp_mismatch_drawn (signoff/cp.toml, pump bench on the extracted pump and bias, 20
       samples at tt, ss and ff).
   * - LY-2
     - Wiring on the switch gates slows them, so the PFD's reset pulse no longer turns the
       switches fully on (a dead zone).
     - serious
     - Found on the first floor plan: pfd_pulse_margin 2.7 ps at tt (doc/failures.md). The two
       switch rows now meet in the middle of the cell with their drivers at one end.
     - Row pfd_pulse_margin (pfd bench) at tt, ss and ff on the extracted pump.
   * - LY-3
     - Output headroom: the drawn stacks and their wiring narrow the output range over which up
       and down stay matched.
     - moderate
     - Stacks and switches as in the schematic; no series resistance added by the drawing other
       than wiring.
     - cp_mismatch and cp_mismatch_drawn are judged over 0.35-0.85 V on the extracted netlists.
       Not covered: extraction is capacitance only, so the supplies' and sources' wire
       resistance is not simulated; no IR-drop run was made.
   * - LY-4
     - Wiring at the switched source nodes (ntdown, ntcopy, ptup, ptref: 87-104 fF extracted)
       adds charge sharing at every switch edge and moves the locked offset and the reference
       spur.
     - moderate
     - Switch rows beside the bottom devices whose sources they switch.
     - Rows ref_spur and preset_hold (pfdcp bench) and the loop bench's lock rows at tt, ss and
       ff on the extracted pump and bias.
   * - LY-5
     - The bias lines' decoupling drawn far from the pump lets the gate kick through.
     - moderate
     - 3.75 pF on vbn and on vbp as four 25 x 25 um cap_cmim each over the pump's rows.
     - Row ref_spur (pfdcp bench) on the extracted pump.
   * - LY-6
     - A second substrate tie on another net shorts the grounds, or a well tie is missed.
     - serious
     - One substrate net (vssa) for every ring; every n-well tap ring on vdda.
     - signoff's LVS of both cells (it reports ports shorted through the substrate), run in CI.
   * - LY-7
     - The bias's pnp pair and its resistor strings lose their ratio to a gradient.
     - moderate
     - pnp array as a 3 x 3 common centroid round the single device; the two long resistors
       interleaved ABBA in one rppd row between dummy bars.
     - The vco bench's rows vco_start and pushing, and every bench holding the bias, on the
       extracted bias; as LY-1, no gradient is simulated.

Review of the transistor decks
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - Pump noise read 100 times low in power: benches/model_cp.sp reads the pump's noise current as
       the voltage on a noiseless 0.1 ohm sense, and the parse took that V^2/Hz as A^2/Hz.
     - serious
     - The parse divides the sense voltage's density by the resistance squared (pump_noise in
       model/measure.py, 895b67e).
     - tests/test_model_measure.py, test_pump_noise_is_the_sense_voltage_over_its_resistance (a
       known sense density gives the known current; another resistance, a garbled and a missing
       file). In the CI rehearsal of 147775a the pump term read 0.159, 0.181 and 0.139 ps at
       1.8 GHz at tt, ss and ff, against 0.016 at tt before.
   * - RB-2
     - DTC noise taken at a bias the timed edge never has: each cell's input held at its trip level,
       where the clear inverter is at high gain, M13 conducts onto the RC node and the reset NOR is
       half on; the output noise at DC gain over the large-signal slope gave 3.67 ps rms an edge
       and a DTC term of 0.95-0.98 ps rms at tt.
     - serious
     - The delay sensitivity from 2 fC charge kicks at each cell's RC node along the timed edge
       (benches/model_dtc_kick.sp, two instants again at 4 fC); the densities from .noise of the
       current into that node held at each instant's voltages, clear and reset paths as on the
       edge (benches/model_dtc_noise.sp); white part as one edge's variance, flicker as a slow
       delay density (model/noise.py, dtc_edge).
     - tests/test_model_dtc_noise.py. Model bench at tt (2026-12-25, doc/noise.md, "DTC noise on
       the timed edge"): 0.20 ps rms an edge, DTC term 0.053-0.054 ps, jitter_ps 1.2165 to
       0.76712, every model row met, 43 CPU s for the two decks. The decks alone by hand at ss and
       ff: 0.30 and 0.14 ps an edge. In the CI rehearsal of 147775a, with RB-1 and RB-3 as well, the
       DTC term read 0.054, 0.087 and 0.036 ps at tt, ss and ff and jitter_ps 1.026, 0.551 and
       1.627 (estimates).
   * - RB-3
     - One oscillator source added in power at two nodes: the tail's noise splits between outp and
       outn, whose ISF-weighted terms are correlated, so the oscillator term is low.
     - moderate
     - One .noise at each bias point of the ISF-weighted sum of the two tank currents (a noiseless
       controlled source, gains from the measured ISF); the flicker as one slow source over the
       cycle, signed by the nodes' own spectra (doc/noise.md).
     - tests/test_model_measure.py runs the deck's weighting sources and control lines through
       ngspice on resistor noise of known density (equal weights on one split source, a swapped
       weight, two independent sources); tests/test_model_noise.py the cycle sum, the sign and
       broken inputs. Model bench at tt (commit ef25517, 2026-12-25): oscillator 0.629 / 0.588 /
       0.558 to 0.915 / 0.856 / 0.812 ps at 1.755 / 1.8 / 1.845 GHz, jitter_ps 1.2165 to 1.386
       (estimate; limit 2.5); at ss 1.4043 to 1.4174 and at ff 1.4121 to 1.8058; every model row
       met at the three corners. In the CI rehearsal of 147775a, with RB-1 and RB-2 as well: the
       oscillator term 0.856, 0.251 and 1.562 ps at 1.8 GHz, jitter_ps 1.026, 0.551 and 1.627.
   * - RB-6
     - CI took 96 of its 120 minutes; the loop's chain at one corner (fits, then the settling run
       beside the top-deck lock point and 50 transistor cycles) set it, and a shared flow folder
       broke the rule that benches share no results.
     - serious
     - The ten cycles start from a stand-in run held in lock (the hold run, beside the top-deck
       lock point) with 5 turn-on cycles instead of 30; the settling run's stand-in lands only the
       ck2 edge that ends a division (0.82 of its CPU); the stand-in deck runs on KLU (0.8 of its
       CPU at tt); the top deck carries a 10 Gohm shunt; the lock-point runs go in pairs; the
       model's Verilator build starts with the fits; flow/shared.sh is gone and the loop's logic
       power comes from the synthesised netlist (86 s) beside the fits.
     - CI rehearsal of 59ab7c7 (2026-12-24, clean clone; doc/loop_cost.md, "The loop bench in CI
       after the hold run"): the top-deck strand fell from 3120 to 1915 CPU s at tt and the
       settling run from 3505 to 2869, but .ci/run still took 100 minutes and 42,638 CPU s,
       against the 60 minutes and 35,000 s aimed at. The CI rehearsal of ca50166 (2026-12-25),
       with fault_pump moved from the model bench to the pump bench, took 88 minutes and 37,537
       CPU s (doc/bench_cpu.md). Not closed.
       The CI rehearsal of 147775a (2026-12-25), with the decks' start states and the loop's CPU
       lines complete, took 69 minutes and 29,890 CPU s: within the 35,000 s, not within 60 minutes
       (doc/bench_cpu.md, "Measured in CI (147775a)").
   * - RB-14
     - The CPU plan cannot reach 40 minutes a corner.
     - serious
     - As RB-6; the aim is at most 50 CPU minutes a chain.
     - Same rehearsal: the chain (fits, then the settling run, which now outlasts the top-deck
       strand) took 889 + 2869 = 3758 CPU s at tt (62.6 minutes), 3656 at ss and 3741 at ff.
       Not met: the settling run's probes keep most of its 370-440 points a cycle
       (doc/loop_cost.md). In the CI rehearsal of ca50166 (2026-12-25, loop bench unchanged) the
       chain took 916 + 2726 = 3642 CPU s at tt (60.7 minutes), 3439 at ss and 3629 at ff.
       In the CI rehearsal of 147775a the bench's own chain figure (loop.chain_min) read 47.7,
       45.3 and 47.7 CPU minutes at tt, ss and ff, within the 50 aimed at (doc/loop_cost.md, "The
       loop bench in CI with the decks' start states"); part of the fall came from the machine
       rather than the bench.
   * - RB-16
     - The ten cycles at ff were judged outside lock (+57.6 to +40.2 ps).
     - serious
     - The ten cycles start from the hold run's pump, bias and DTC state; the bench prints the
       turn-on cycles used (loop.tr_turn_on_cycles) and the locked cycles' mean
       (loop.tr_mean_error_ps), and prints no drift or correction when that mean lies outside the
       20 ps settling window.
     - Same rehearsal: mean +5.9, +4.8 and +15.4 ps at tt, ss and ff, inside 20 ps. lock_drift
       0.90 and 0.75 ps a cycle at tt and ss, 2.42 at ff (missed; signoff/pending, doc/failures.md,
       "Ten cycles started in lock, still drifting at ff"). With the top deck holding the
       oscillator's slow nodes at ff as well, and the mmd's start state (`signoff sim
       signoff/rudnel.toml loop` at tt, ss and ff, 2026-12-25): 0.90, 0.29 and 1.45 ps a cycle,
       means +5.9, +4.0 and +10.0 ps; ff still misses (doc/failures.md, "Ten cycles at ff with the
       oscillator's slow nodes held").
       The CI rehearsal of 147775a gave the same figures.
   * - RB-17
     - `make loop CORNER=tt` and `make model CORNER=tt` stop on a fresh clone: no GDS.
     - serious
     - Every target that runs a bench with a drawn cell depends on the GDS; `make loop FRAC=...`
       also on the extracted netlists, a file target made once.
     - On fresh clones of 318922d and 8951c5d (2026-12-24), `make loop CORNER=tt` and `make model
       CORNER=tt` built the netlists and both GDS and ran their benches to the end, exit status 0:
       the loop in 61 minutes and 6,173 CPU s, with every loop row met and the figures of the CI
       rehearsal of 59ab7c7 (settle 908.69 ns, lock_drift 0.9019 ps); the model in 6.6 minutes
       and 1,060 CPU s, bandwidth 1.784 MHz (doc/bench_cpu.md).
   * - RB-18
     - The oscillator bench ended 115-118 minutes into its 120-minute time-out.
     - moderate
     - Left to the shorter chain.
     - Same rehearsal: every bench ended within three quarters of its time-out, the oscillator
       bench closest (84.3-87.4 of 120 minutes), then the pump-ripple bench (66.5-69.7 of 110).
       The margin is thin: the benches at signoff's lower priority share what the loop's chains
       leave, and the whole run is bound by its CPU. In the CI rehearsal of ca50166 (2026-12-25)
       the oscillator bench ended 81.0-84.3 of 120 minutes in, the pump-ripple bench 64.6-68.7 of
       110 and the loop 64.7-68.1 of 150; the faults, with fault_pump on the pump bench, ended
       86.5 minutes in.
       In the CI rehearsal of 147775a the oscillator bench ended 64.5-66.7 of 120 minutes in, the
       loop 41 of 150 and the last fault 68.3.
   * - RB-19
     - The chain, lock-point and ten-cycle decks find their operating point only by source
       stepping, with singular-matrix warnings named at the extracted bias's nodes; near the low
       end of the range at ff an operating point fails outright, and KLU ends in NaN.
     - serious
     - Partly open. Two causes were found. (1) The extracted pump and bias hold 43 nodes with no
       DC path, one body of each rppd bar: Magic makes each body a node of its own and signoff
       ties it by 1e15 ohm, below ngspice's gmin. The drawing holds no floating piece, so nothing
       in the layout can be mended; the fix lies in signoff's extraction (share each body's
       capacitance between the bar's ends), which the project does not edit. (2) Source stepping
       came from the mmd's TSPC nodes, undriven while ck2 stands still, not from the bias. The
       chain and top decks now hold the 2/3 cells' third stages for the operating point alone and
       release them at t = 0, as the mmd bench does (the second cell high, the others low: the
       state that source stepping found on the top deck at tt and ff). Every chain, lock-point and
       ten-cycle deck of the CI run then converges by dynamic gmin stepping at tt, ss and ff, and
       the 18 operating points take 154 CPU s against 633. A .nodeset of those nodes and keepers
       in the cell were tried and did not serve. The top deck, and the chain deck when it starts
       from the tank alone (at ff from its first run), carry 10 Gohm from every node to ground
       (0.01 ppm on the tank, 0.03 fs on the DTC at tt). At ff near both ends of the range the
       chain deck's start from the tank alone failed outright; a deck whose operating point fails now runs
       on with 1 Gohm on every node, with which the operating point converged by dynamic gmin
       stepping (doc/failures.md). KLU was tried on the top deck and dropped: its operating point failed outright at
       ss. The stand-in deck runs on KLU. Cause (1) stands in signoff/pending as a 'tool:' row
       (extraction_rppd_bodies), with ``make floating`` as the project's own check.
     - ``make floating`` (benches/floating_nodes.py, tests/test_floating_nodes.py) lists the 43
       bodies. The operating points of the chain and top decks at tt, ss and ff, and at FRAC 2621
       and 49807 at ss and ff, were run through the bench's fit functions (2026-12-24, table in
       doc/failures.md, "Operating point of the transistor decks"); the KLU failure at ss is in
       doc/failures.md, "KLU on the top deck failed at ss". The decks of the CI run of df7072f, cut
       to 20 ps, were run before and after the start state at tt, ss and ff, and top0a and the
       chain deck at full length with it (2026-12-25, doc/failures.md, "Operating point of the
       whole-chain decks without source stepping"): at tt and ff top0a's div edges are CI's to
       0.01 ps; at ss, after a first division of two ck2 periods, its edges come 1.11 ns before CI's.
       The loop bench then ran with it at tt, ss and ff (`signoff sim`, 2026-12-25, and the CI
       rehearsal of 147775a): every chain, lock-point and ten-cycle deck's log reads dynamic gmin
       stepping, every loop row that passed before still passed, and lock_drift at ss read 0.29 ps
       (0.75 before). The ends of the range (FRAC 2621 and 49807) were not run with it. No bench or
       row checks the operating point.
   * - PFD-1
     - div, one ck2 period long, leading refd by 1-3 ns pumped up: each flop followed its input.
     - serious
     - Flops hold their state until the reset (keeper on y).
     - Row pfd_sign; fault pfd_input_precharge.
   * - LMS-1
     - late = 1 means div after refd; LMS read it as div first, driving the gain to 0 or 128
       codes.
     - serious
     - LMS's sign follows the BBPD as built; the model takes the measured sense.
     - Row lms_gain; logic bench.
