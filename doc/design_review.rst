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
     - fcnt bench (row fcnt_count) shows the counter at 1.8 GHz. The band search logic and the
       model's cold-start sweep over 64 targets do not exist yet.
   * - DR-2
     - Band one step off, vctrl railed: the output sits 1.4 % low and a windowed count still
       declares lock.
     - serious
     - Cumulative ref minus div count; lock after 1024 cycles without a slip, loss of lock on a
       move of 2; lock-wait timeout and LOCK_FAIL.
     - None yet: lockdet and its logic bench are not written.
   * - DR-3
     - A div-clocked flop samples late from edge k or k-1, so LMS pairs it with the wrong residue
       and g runs to a clamp.
     - serious
     - late captured on the falling edge of ref, taken into div a cycle later, sgn(r - 1/2)
       delayed to match; LMS only while locked.
     - None yet: the LMS logic, its model sweep and the planted one-cycle-lag fault are not
       written.
   * - DR-4
     - A band-indexed Icp table serves the wrong entry across corners: fc 2.62-2.71 MHz at ff,
       1.35 MHz at ss.
     - moderate
     - No table; Icp stays at its reset value and Kvco is held flat.
     - None yet: the model's bandwidth rows are pending. The vco bench prints Kvco over
       0.4-0.8 V at each corner; it is not yet flat to the plan's ±10 % (±14-22 %).
   * - DR-5
     - code = round(g(1 - r)) moves the mean delay with g, so LMS steps ramp the output by up to
       197 ppm.
     - moderate
     - Centred code 64 + round(g(1/2 - r)) in rtl/accum.sv.
     - tests/test_loop_accum.py runs accum.sv in Icarus and checks the mean code stays 64 for
       several g. The model's cold-start run is not written yet.
   * - DR-6
     - Fits, model and loop in one script take 38 minutes a corner.
     - serious
     - Model and loop are separate benches; the phase step folds into the settling run's last
       microsecond; runs are cut at settle plus 1 us; every run prints its CPU seconds.
     - The loop bench prints cpu_fit_s, cpu_settle_s and cpu_tr_s, every other bench prints
       cpu_s, and CI prints every bench's time and the critical path. doc/loop_cost.md records
       the all-transistor cost (2.53 CPU s a simulated ns at tt), which rules out a full settle
       on transistors. The model bench does not exist yet, so its time is not known.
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
     - The vco bench prints pushing at every corner: 120-213 MHz/V, over the plan's 80 MHz/V,
       because the bias current follows vdda. The model's supply_jitter row is pending.
   * - DR-9
     - Phase margin left out the PFD's sampling delay (2.9 degrees at 2 MHz).
     - moderate
     - The model includes exp(-sT/2) and the DTC and divider delays.
     - None yet: the model is not written.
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
       mismatch samples. The LMS, its model runs and the bring-up cases are not written yet.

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
     - None yet: seq, bandsearch, regs and the model are not written. The rule stands in the
       pending entry logic_frac_write.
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
