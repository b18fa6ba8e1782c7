# Cost of the loop bench

## Why two runs

Run: `make loop-cost` on 2026-12-21 (tt, 1.2 V, 27 °C; schematic netlists with estimated wire loads,
one ngspice thread). It runs the loop bench's fits, then the deck of the ten transistor cycles
(`benches/loop_lock.sp`, every block on transistors: receiver, DTC, PFD, BBPD, pump, bias, filter,
oscillator with the coil's pi model, div2, output buffer, mmd and counter, with the accumulator in
Icarus through d_cosim) for 200 ns of simulated time.

| quantity | value |
|---|---|
| simulated time | 200 ns |
| CPU time of that ngspice run | 506 s |
| CPU per simulated ns | 2.53 s |
| a 4 us settle (the lock_settle limit) at this rate | 169 minutes |
| the settle seen in the stand-in run (about 1 us) plus its 1 us hold | about 84 minutes |

The time step is set by the 3.6 GHz tank and the CML divider, which switch all the time; the
reference-rate blocks add little. A full settle on transistors therefore does not stay under
30 minutes a corner, so it is not the lock run. The 200 ns run above predates the div output
buffers added to the mmd and was not repeated. On the loaded machine of 2026-12-22 the same deck
took 4.5 to 6 s a simulated ns.

## How the bench spends its time

The bench runs its ngspice decks as one-thread processes and reads each run's CPU from its own
process (wait4). The fits come first: the oscillator's warm-up, band sweep and lock-point runs in
series, the tuning levels in three runs side by side, the DTC fit beside them, and the pump, filter
and pulse fits and the model's Verilator build beside those. The logic's power (its synthesised
netlist, about 90 s) runs beside the fits at tt. Then three strands go side by side, and the
slowest sets the wall time:

| run | what it is | simulated |
|---|---|---|
| settling run | stand-in oscillator and dividers, the rest on transistors, from the 0.6 V preset with div 300 ps behind refd; once the error has held within 18 ps for 1.05 us the Icarus side moves the reference source to pulses 100 ps later, and 130 compared cycles follow; a run that never holds stops at 5.1 us (a miss) | 2.6 to 6.3 us |
| hold run | the same stand-in deck started at its own lock point, PFD on after the pre-roll, 35 cycles in lock, then the pump's, bias's and DTC's nodes read at the quiet part of the next five cycles | 0.32 us |
| ten cycles | lock point on the top deck (PFD off, 20 ns a run, two runs side by side a secant step; it starts as soon as the stand-in's lock point is known), then every block on transistors from the hold run's state: 5 turn-on cycles, 10 locked cycles, the reference 50 ps early, 10 more | 0.021 us a lock-point run, 0.21 us |

The hold before the step stays at 1.05 us. The lock_settle row's figure is the time from which
the error stays within 20 ps for at least 1 us, up to the step, so the step cannot come sooner than
1 us after the settle without leaving the row no figure. The 50 ns more (six cycles) keeps the
logic's decision, taken on its own 18 ps window from the edges as Icarus sees them, on the safe side
of the figure's 20 ps judged from the analog edges. Cutting it to 1.0 us would save about 50 ns of a
2.6 to 3 us run, some 2 %, and was not done.

Two step-size probes keep the stand-in runs accurate with a 200 ps maximum step: 5 ps while the
pump switches (it was 2 ps) and 10 ps from the pad's rise to refd's. Each stand-in run is placed
from a 20 ns run of its own deck, which costs 15 to 25 s.

## Figures by run

All figures are from the schematic (estimated wire loads), one ngspice thread a run, on a machine
shared with other work, so the CPU figures are on the high side.

| corner | run | settle_ns | tr_count_errors | tr_error_ratio | tr_drift_ps | late_margin_ns | model_dev_pct | CPU s (fits, settle, step, cycles) | wall |
|---|---|---|---|---|---|---|---|---|---|
| ss | `signoff sim signoff/rudnel.toml loop --corner ss`, 2026-12-22, two runs side by side, 40 cycles before the step | 1038 | 0 | 0.385 | 0.23 | 1.585 | not printed (no model) | 1160, 1520, 977, 1085 | 61 min |
| tt | `signoff sim signoff/rudnel.toml loop --corner tt`, 2026-12-22, three runs side by side, 100 cycles before the step, model merged | 910 | 0 | 0.305 | 4.98 (misses the 1 ps row) | 2.271 | 13.58 | 1186, 1356, 1274, 1189 | 42 min |

The ss run gave supply_mw = 5.27 and the tt run 6.40. ff was not run with this bench. In its settling run all five residue phases sat at +7.0 to +12.3 ps
(mean of each) after the settle, with no slip of the stand-in divider.

## Settling run at another fraction

Run: `make loop CORNER=tt FRAC=39630` on 2026-12-22 (fits and the settling run alone, one ngspice
run at a time; 0.6047 of a period a division, so the residue takes a new code almost every cycle).
The loop settled at 582 ns and the run stopped at 1.65 us, after 1257 s of CPU (760 s a simulated
microsecond). From 800 ns on, the 107 compared cycles read -5.5 to +8.6 ps, and after a nine-cycle
moving mean is taken out, no 16-code band of codes sits more than 1.2 ps from the rest. The earlier
bench, at another fraction, had 18 of about 230 cycles at +21 to +50 ps in one band of codes.

### Both ends of the range at every corner

Runs: `make loop CORNER=... FRAC=2621` (1.755 GHz out) and `FRAC=49807` (1.845 GHz out) on
2026-12-24, the settling deck as in 59ab7c7 (the ff runs on db240fe, with the 1 Gohm start
below), several runs side by side on the shared machine, some of them beside the CI rehearsal of
59ab7c7 at nice 19. Each runs the fits and the settling run with no step, which stops once the
error has held within 18 ps for 1.05 us. The chain run's operating point is given as ngspice found
it.

| corner | FRAC | band | lock point | chain run's operating point | fits, CPU s | settled at | settling run, CPU s (simulated) | points a cycle, accepted and rejected |
|---|---|---|---|---|---|---|---|---|
| tt | 2621 | 6 | 0.5122 V | source stepping | 827 | 893.2 ns | 1834 (1.941 us) | 388, 46 |
| tt | 49807 | 11 | 0.6236 V | source stepping | 852 | 276.9 ns | 1241 (1.325 us) | 382, 48 |
| ss | 2621 | 9 | 0.5028 V | source stepping | 855 | 973.3 ns | 2164 (2.125 us) | 432, 44 |
| ss | 49807 | 14 | 0.4947 V | source stepping | 951 | 1028.8 ns | 2102 (2.093 us) | 433, 45 |
| ff | 2621 | 2 | 0.6349 V | failed from the tank with 10 Gohm (stopped by hand after 19 CPU minutes in the transient operating point); dynamic gmin with 1 Gohm | 979 | 757.0 ns | 1874 (1.821 us) | 351, 49 |
| ff | 49807 | 9 | 0.5168 V | failed from the tank with 10 Gohm ("timestep too small"); dynamic gmin with 1 Gohm | 951 | 780.1 ns | 1949 (1.828 us) | 361, 49 |

The ff runs at both ends first stopped in the chain run on 59ab7c7 (doc/failures.md, "Chain deck's
operating point at ff near both ends of the range"); the bench now goes on with 1 Gohm on every
node when its operating point fails from the tank alone (no other failure is run again).

## Model on the same step

The bench hands the model (model/runner.py, phase_step) a params file written from its own fits
at the corner and the same step, 100 cycles into lock, and prints loop.model_dev_pct from the
five-cycle means of both responses. A hand trial on 2026-12-22 fed the model the ss run's fits
(with the pump's typical currents, since that run had no pump fit) and compared it with the ss
phase-step run above, which had only 40 cycles before the step: the five-cycle means differed by
16 ps at most, 16 % of the step, the largest in the second group. It checks the plumbing and is
not a figure of the row.

## The loop bench in CI

Run: a CI rehearsal of c13c10c on 2026-12-23 (`.ci/run` on a clean clone, `make signoff` with
`-j 12`, this machine with 8 cores and no other work). `signoff run` started 2 minutes after
`.ci/run` did; times below are minutes from then, from the run folders' file times
(`benches/bench_times.py`) and a `ps` snapshot each minute.

| corner | fits, CPU s | settling run, CPU s | phase-step run, CPU s | top-deck lock point and ten cycles, CPU s |
|---|---|---|---|---|
| tt | 1324 | 2987 | 2583 | 4173 |
| ss | 1293 | 2595 | 2600 | 3921 |
| ff | 1347 | 2911 | 2573 | 3731 |

- The loop benches started at 5 minutes. The fits ended at 31-33, and the top-deck lock point took
  26 minutes (4-5 runs of 20 ns, 4-7 minutes each beside some 18 other processes). The ten cycles
  ran from 58 to about 122 minutes at tt. The settling and phase-step runs ended at 92-99.
- The other benches ended by 57 minutes. The oscillator bench took 51-57 minutes of the clock at
  each corner, and the pump-ripple bench 24-26.
- The work came to about 50,000 CPU seconds. The loop's three corners took 32,000 of them. That is
  104 minutes of the 8 cores with no idle core, before the faults.
- The [[fault]] runs followed the main checks. That run ended after the 120 minutes that CI allows.

So the CI time is set by the loop bench's chain at tt: fits, then the lock point on the top deck,
then the ten cycles. That chain is about 5,300 CPU seconds (88 minutes on a core of its own), and
the total is more than the 8 cores can do in 120 minutes with the faults after it. Priorities
(6da0a22: the side runs, the model and the flow at nice 5; `-j 16`) do not change the figures,
but they cannot bring the whole under about 105 minutes. To leave a margin, the chain itself must
shorten. Two ways are open:
- start the pump and bias of the ten cycles at their running levels, which would also remove the
  turn-on transient that keeps lock_drift pending, so that fewer turn-on cycles are needed;
- make the top-deck lock point converge in fewer runs (it needs 4-5 runs to reach 30 ppm).

## The loop bench in CI after the cut (7991620)

Run: the CI rehearsal of 7991620 on 2026-12-23 (`.ci/run` on a clean clone, this machine with 8
cores and no other work; `make signoff` with `-j 16`, signoff at nice 10 and the loop bench moved
back to nice 0). `.ci/run` took 96 minutes; the last fault ended 95.4 minutes after signoff's first
run started (`benches/bench_times.py`).

| corner | fits, CPU s | settling run with its step, CPU s (simulated) | top-deck lock point and ten cycles, CPU s | top-deck runs |
|---|---|---|---|---|
| tt | 892 | 3505 (3.014 us) | 3120 | 3 |
| ss | 864 | 3294 (stopped, see doc/failures.md) | 2927 | 3 |
| ff | 894 | 3562 (2.886 us) | 2717 | 4 |

- The loop's three corners came to about 22,000 CPU seconds, against 32,000 in the rehearsal of
  c13c10c: one stand-in run instead of two (the phase step's own run had 100 turn-on cycles), and
  three or four top-deck runs instead of four or five (filter_offset).
- The loop's chain runs (nice 0) had nearly a core each from the start: the fits ended 17 minutes
  in, the ten cycles about 71 minutes in and the settling runs about 83 minutes in.
- The other benches shared what was left (about 0.15 of a core each while the six chain runs ran),
  and the oscillator bench's three runs ended last, 84-87 minutes in. The faults then took 8
  minutes (the pump fault's three model corners side by side).
- The flow ran once (flow/shared.sh, since removed), inside the loop bench at tt; the flow bench found it done.
- The merged run gives the figures of the two runs it replaced: `signoff sim signoff/rudnel.toml
  loop --corner tt` on 98d75e9 read settle_ns 885.8 and model_dev_pct 6.97, against 885.8 and
  6.96 with the separate phase-step run in the rehearsal of c13c10c; the same run in the CI
  rehearsal of 7991620 read 885.8 and 6.97 again, and ff 773.4 and 10.46 (773.4 and 10.1 before).

## The loop bench in CI after the hold run (59ab7c7)

Run: the CI rehearsal of 59ab7c7 on 2026-12-24 (`.ci/run` on a clean clone, this machine with 8
cores and two `make loop FRAC=...` runs at nice 19 beside it; `make signoff` with `-j 16`, signoff
at nice 10 and the loop bench at nice 0). `.ci/run` took 5989 s (100 minutes) and 42,638 CPU s
(its own user and system figure); the last fault ended 98.3 minutes after signoff's first run
started (`benches/bench_times.py`). The chain is the fits, then the slower of its two strands: the
settling run with its step, or the top-deck lock point and the ten cycles (the hold run goes
beside the lock point).

| corner | run | fits, CPU s | settling run with its step, CPU s (simulated) | hold run, CPU s | top-deck lock point, CPU s (runs) | ten cycles, CPU s (simulated) | chain, CPU s | loop bench, CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | before: CI rehearsal of 7991620 | 892 | 3505 (3.014 us) | - | 3120 with the cycles (3 runs) | in the column before | 4397 | 21,775 for the three corners |
| ss | before | 864 | 3294 (stopped at its step) | - | 2927 with the cycles (3 runs) | in the column before | not comparable | |
| ff | before | 894 | 3562 (2.886 us) | - | 2717 with the cycles (4 runs) | in the column before | 4456 | |
| tt | after: CI rehearsal of 59ab7c7 | 889 | 2869 (3.029 us) | 332 | 607 (4 runs, 2 pairs) | 1308 (212.7 ns) | 3758 (62.6 min) | 6005 |
| ss | after | 862 | 2794 (2.797 us) | 346 | 577 (4 runs, 2 pairs) | 1295 (214.0 ns) | 3656 (60.9 min) | 5875 |
| ff | after | 901 | 2840 (2.901 us) | 323 | 820 (6 runs, 3 pairs) | 1469 (212.3 ns) | 3741 (62.4 min) | 6354 |

The loop bench's column adds the side runs: the pump, filter and pulse fits for the model, the
model's Verilator build and step, the hold run and, at tt, the logic's power (about 90 s).

- The top-deck strand fell from 2717-3120 to 1873-2290 CPU s: 5 turn-on cycles from the hold run's
  state instead of 30, and the lock-point runs in pairs. It is no longer the chain's longer strand.
- The settling run fell from 3505 to 2869 CPU s at tt (the lighter stand-in and KLU; 947 s a
  simulated microsecond, 393 accepted and 43 rejected points a cycle) and now sets the chain: 3656
  to 3758 CPU s, 61-63 minutes against the 50 aimed at.
- The three loop benches ended 66.0-67.6 minutes into the run; the oscillator bench, at nice 10
  beside them, ended 84.3-87.4 minutes in, and the faults then took 11 minutes. The run as a whole
  is bound by its CPU: 42,638 s is 89 minutes of all 8 cores.
- The loop's three corners took 18,234 CPU s (bench_times), against 21,775 in the rehearsal of
  7991620.

## KLU against the sparse solver

Runs: 2026-12-24, tt (1.2 V, 27 °C), FRAC 26214, one ngspice thread a run, two runs at a time on
the shared machine. A driver under build/ (not committed) ran the bench's own fit functions
(`loop_fits.py`: warm-up, band, tuning, lock point, DTC) and filled the bench's templates with
their values. The top deck (`benches/loop_lock.sp`) was filled as the first lock-point run fills it
(PFD off). The settling deck (`benches/loop_settle.sp`, stand-in oscillator and dividers) was
filled as the settling run fills it (the PFD turns on at 8.79 ns). Both ran for 20 ns, each once as
filled and once with `.options klu` added. The only other change to both copies was saving ref_in
(and the stand-in's outp and outn). The pump and bias are the extracted netlists. The other blocks
are on their schematics. CPU seconds are the ngspice process's own (wait4). The frequency is the
tank's over the last 10 ns. The delays run from the pad's rising edge (0.6 V) to refd's (vdd/2).

| deck | netlist and options | sparse, CPU s | KLU, CPU s | frequency, sparse | KLU against sparse | pad to refd, sparse | largest KLU difference |
|---|---|---|---|---|---|---|---|
| top | as extracted | 138.0 | 48.8, then stopped: the operating point failed (gmin and source stepping, then the transient operating point), NaN at every node | 3601.4539 MHz | none | 1213.92, 1485.43, 1268.79 ps | none |
| top | rppd bodies' capacitance split onto the bars' ends (a copy in build/) | 123.3 | 39.1, stopped as above | 3601.4564 MHz | none | as above | none |
| top | as extracted, `.option rshunt=1e10` | 121.4 | 87.8 | 3601.4596 MHz | -0.012 ppm | 1213.92, 1485.43, 1268.79 ps | 0.03 fs |
| settling | as extracted | 24.1 | 19.3 | 3619.9459 MHz | 0.000 ppm | 1191.81, 1468.88 ps | under 0.01 fs |
| settling | bodies split | 24.0 | 19.4 | 3619.9459 MHz | 0.000 ppm | as above | under 0.01 fs |
| settling | as extracted, `.option rshunt=1e10` | 17.5 | 16.2 | 3619.9459 MHz | -0.026 ppm | as above | 2.2 fs |

Each CPU figure includes the operating point. In op-only runs of the same top deck (20 ps of
transient), the sparse solver took 34 s of CPU at tt.

- Settling deck: KLU gives the same figures (within 0.03 ppm and 0.01 ps, against the 100 ppm and
  0.2 ps asked) for 20 % less CPU. It is worth adopting there. Its operating point printed
  singular-matrix warnings (xlf.on, an rppd's inner node) and still converged by dynamic gmin
  stepping. A longer run was not made, so the saving on a full settling run (2.6 to 6.3 us) has
  not been measured.
- Top deck: as it stands, KLU cannot be adopted. Its operating point fails with the netlist as
  extracted and also with the rppd bodies mended, since the cause is the mmd's undriven TSPC nodes
  (doc/failures.md, "Operating point of the transistor decks"). With a 10 Gohm shunt on every node
  it runs with the same figures in 28 % less CPU. That shunt changes the deck (50 pA at 0.5 V on
  every node). Even with it, the sparse solver's operating point still needed source stepping at
  tt.
- Adopted at first on the top deck with the shunt, then dropped: at ss (125 °C) KLU's operating
  point of the top deck failed outright (doc/failures.md, "KLU on the top deck failed at ss"). The
  top deck runs on the sparse solver with the shunt; the stand-in deck on KLU.

## A settling run that lands only the ck2 edge that ends a division

Until c16f32a the settling run's oscillator stand-in bounded its time step to land just past each of
its 57.6 zero crossings a reference cycle, because an adc_bridge fed every crossing to the XSPICE
divide-by-2. Now one Verilog-A phase integrator stands for the oscillator and div2: its output runs
at ck2's rate and rises at odd turns of the oscillator's phase, as ck2 does. The 14/15 state machine
has a second output, high in the last state of each division; through a dac_bridge it tells the
stand-in to land just past the next rising crossing, which is the one that ends the division and
times div. Every other crossing is counted at the first time point past it, since the 200 ps maximum
step is shorter than half a ck2 period (271 ps at 1.845 GHz, 285 ps at 1.755 GHz); the stand-in also
bounds its step to 0.9 of an oscillator period, so this holds at any frequency. A hand deck of the
stand-in and state machine alone (mod held at 0 or 1, vctrl ramped to move the stand-in from 3.6 to
5.46 GHz) gave divisions of exactly 28 and 30 oscillator periods at every frequency, and div within
2 ps of the designed delay. The chain's delay from the oscillator to div sits in an XSPICE buffer
behind the state machine (`standin_delay`); the divide-by-2 watch of the Icarus side went with div2.

The start run's first div edge after the pre-roll now lies 2 ps from the state machine's count; with
the stand-in of 0c5fc0a it lay 996 ps after it (the "Settling run started 1.3 ns from its aim" note
in doc/failures.md). The run now stops if the two are more than 50 ps apart.

### Both stand-ins from one set of fits

Run on 2026-12-24 at tt (1.2 V, 27 °C; schematic netlists with the pump and bias extracted,
capacitance only; one ngspice thread a run, on the shared machine) by a driver script outside the
repository that imports the bench modules: the fits once (warm-up, band, tuning curve, lock point,
DTC, chain; 812 s of CPU, as `benches/loop.py` runs them without the pump, filter and pulse fits),
then `settle_run` with its phase step for the stand-in of 0c5fc0a and for that of c16f32a, side by
side from the same fits (band 9, lock point 0.4824 V, DTC 6.390 ps a code, oscillator to ck2 121.0
ps, ck2 to div 321.8 ps). The pair was run twice: first as the bench writes its reference, then with
the reference's corners written to 0.1 fs (below). The time points are ngspice's rusage totals; the
deck of 0c5fc0a printed none, so its count is the rows of its table, which are its accepted points.

| stand-in | reference corners | settle_ns | CPU s (simulated) | CPU s a us | accepted, rejected points a cycle |
|---|---|---|---|---|---|
| 0c5fc0a | six digits | 885.8 | 3180 (3.030 us) | 1050 | 443, not printed |
| c16f32a | six digits | 908.7 | 2649 (3.029 us), ngspice's transient time | 875 | 393, 44 |
| 0c5fc0a | 0.1 fs | 885.8 | 4104 (3.030 us) | 1355 | 442, not printed |
| c16f32a | 0.1 fs | 908.7 | 3349 (3.029 us) | 1106 | 393, 44 |

The CPU of one deck moved by 30 % from one pair to the next with the machine's load, but within each
pair, run side by side, the new stand-in took 0.82 to 0.83 of the CPU that the stand-in of 0c5fc0a
took. The script of the first new run stopped on a check of the time-point totals after ngspice had
ended (the check is corrected in c16f32a), so for that run ngspice's own transient time stands in
for the process's CPU.

Comparison of the second pair (the first differs only in the reference; see below):

| figure | 0c5fc0a | c16f32a | difference |
|---|---|---|---|
| settle | 885.8 ns | 908.7 ns | +2.6 % |
| phase error, 266 cycles from the later settle on | | | mean -0.10 ps, rms 0.34 ps, largest 1.30 ps |
| cycles more than 1 ps apart | | | 8: at 926-998 ns (1.1-1.3 ps), at the step's 12th and 32nd cycles (1.2 ps), two later (1.0 ps) |
| step response, five-cycle means | | | largest 0.52 ps (per cycle 1.22 ps) |
| first compared edge | +316.7 ps | +308.9 ps | -7.8 ps |

The settle is within 5 %; the per-cycle errors miss the 1 ps mark in 8 of 266 cycles, by 0.3 ps at
most. The two runs did not start alike: the dividers of 0c5fc0a start 996 ps later than their states
say, so its reference is placed 1 ns later from the start, against the receiver's and the preset's
own start-up, and its first compared edge read 7.8 ps more. The cycles over 1 ps lie in the tail of
the settle and of the step, where that different start still shows.

To take the start out, a third run (2026-12-24, the same fits, corners to 0.1 fs) gave the new
stand-in's buffer 995.7 ps more, so that its div edges start where those of 0c5fc0a do (the start
run's first edge 3 ps from theirs):

| figure | 0c5fc0a | c16f32a, started as 0c5fc0a | difference |
|---|---|---|---|
| settle | 885.79 ns | 885.80 ns | 0.00 % |
| phase error, 268 cycles from the settle on | | | mean -0.12 ps, rms 0.20 ps, largest 0.77 ps |
| step response, five-cycle means | | | largest 0.39 ps (per cycle 0.67 ps) |
| first compared edge | +316.7 ps | +310.4 ps | -6.3 ps |
| CPU s (simulated), accepted and rejected points a cycle | 4104 (3.030 us), 442 | 3172 (3.030 us), 399 and 46 | |

Started alike, the new stand-in gives the settle of 0c5fc0a and every cycle from the settle on
within 0.77 ps. This run had the machine to a larger share than the pair, so its CPU is not
comparable with theirs.

In the first pair the largest difference after the settle was 6.4 ps, at 1.0-1.1 us. The bench
writes the reference's PWL corners with six significant digits (`loop_run.pwl`), so from 1 us on
they fall on a 10 ps grid: the reference moved 3.05 ps earlier at 1 us in the run of 0c5fc0a and
2.68 ps later in the new one, and the loop answered both steps. With the corners written to 0.1 fs
the difference went away.

### Where the time points go

Runs of the new deck for its first microsecond from the preset (2026-12-24, tt, the same fits;
ngspice by hand on the settling run's deck, one probe or source left out at a time):

| deck | accepted points a cycle | rejected points a cycle | CPU s |
|---|---|---|---|
| as run | 415 | 46 | 1185 |
| without the edge probe (ref_in to refd) | 334 | 50 | 756 |
| without the pump probe | 295 | 50 | 750 |
| without the landings on refd and div | 387 | 24 | 898, 1101 |
| without the landing on the division's last edge | 407 | 46 | 1065 |
| stepped reference held at 0 V | 406 | 52 | 988 |
| none of the four probes, stepped reference at 0 V | 155 | 36 | 638, 576 |

The CPU column moved by 10-20 % between repeats of one deck, so the points are the better guide.
Left out together, the probes and the stepped reference's corners take 260 of the 415 points a
cycle; left out one at a time, the edge probe takes 81, the pump probe 120, the landings on refd and
div 28, the landing on the division's last edge 8 and the stepped reference's corners 9. In lock
(1.2-1.9 us of the first pair's new run, 373 points a cycle) the points lie in three spans of each reference
cycle: 138 in the 1.5 ns before refd rises (the edge probe's 10 ps steps), 120 in the 1 ns after it
(the pump's pulses at 5 ps and the landings), and 71 at 2.0-3.5 ns after it, where the reference
falls, the code moves and div falls (breakpoints of the PWL sources and the dac_bridges); the other
5.5 ns take about 45.

### Coarser probes, measured and not adopted

The same receiver, DTC and refd loads as the settling deck, the 200 ps maximum step and the landing
on refd, with codes 0 to 127 one a cycle (`ngspice`, 2026-12-24, tt), against the 10 ps edge probe
in use; and the PFD, pump and bias into v1 held at 0.55 V, div 60 ps before to 60 ps after refd,
against the 5 ps pump probe in use, with its 50 ps lag:

| probe | largest change against the setting in use | points a cycle of that deck |
|---|---|---|
| edge probe 10 ps (in use) | - | 231 |
| edge probe 5 ps | 0.42 ps (mean -0.33 ps) | 355 |
| edge probe 20 ps | 1.98 ps (mean +1.17 ps) | 170 |
| edge probe 40 ps | 8.87 ps | 138 |
| pump probe 5 ps, 50 ps lag (in use) | - | 192 |
| pump probe 5 ps, 25 ps lag | 0.12 fC | 180 |
| pump probe 10 ps, 50 ps lag | 0.18 fC | 139 |
| pump probe 10 ps, 25 ps lag | 0.28 fC | 133 |
| 2 ps maximum step everywhere, no probe | 0.37 fC | 4023 |

No coarser setting keeps the DTC's delays within 0.2 ps or the pump's charge within 0.02 fC, so both
probes stay as they are. The settings in use are themselves 0.42 ps and 0.37 fC from the finer runs.

So the settling run at tt costs 0.82 of the CPU it took at 0c5fc0a, 875-1106 CPU s a simulated
microsecond on this machine. At 650 s a microsecond its 3 us would take 33 minutes; at the same CPU
a point that needs 230 to 290 points a cycle, and the probes alone hold about 240.

## The loop bench in CI with the decks' start states (147775a)

Run: the CI rehearsal of 147775a on 2026-12-25 (`.ci/run` on a clean clone, this machine with 8
cores and no other work). `.ci/run` took 4167 s (69 minutes) and 29,890 CPU s. Since 59ab7c7 the
chain and top decks hold the mmd cells' third stages for the operating point (dynamic gmin stepping
instead of source stepping at tt and ss), the top deck at ff starts the oscillator's slow nodes at
their warm values, and the bench prints its chain (loop.chain_min) and the CPU of the runs no other
line counts (cpu_rest_s). The chain is the fits in series, then the longer strand: the chain deck,
placement run and settling run, or the lock-point pairs (beside the chain deck and the hold run) and
the ten cycles.

| corner | run | fits, CPU s | settling run with its step, CPU s (simulated) | hold run, CPU s | top-deck lock point, CPU s (runs) | ten cycles, CPU s (simulated) | chain, CPU s | loop bench, CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | before: CI rehearsal of 59ab7c7 | 889 | 2869 (3.029 us) | 332 | 607 (4 runs, 2 pairs) | 1308 (212.7 ns) | 3758 (62.6 min), fits and settling run added | 6005 |
| ss | before | 862 | 2794 (2.797 us) | 346 | 577 (4 runs, 2 pairs) | 1295 (214.0 ns) | 3656 (60.9 min) | 5875 |
| ff | before | 901 | 2840 (2.901 us) | 323 | 820 (6 runs, 3 pairs) | 1469 (212.3 ns) | 3741 (62.4 min) | 6354 |
| tt | after: CI rehearsal of 147775a | 736 | 2219 (3.029 us) | 288 | 460 (4 runs, 2 pairs) | 973 (212.7 ns) | 2864 (47.7 min), loop.chain_min | 5230 (553 of it cpu_rest_s) |
| ss | after | 710 | 2085 (2.797 us) | 283 | 431 (4 runs, 2 pairs) | 927 (212.9 ns) | 2716 (45.3 min) | 4896 (459) |
| ff | after | 740 | 2204 (2.901 us) | 275 | 239 (2 runs, 1 pair) | 1038 (212.3 ns) | 2859 (47.7 min) | 4960 (464) |

The "before" chain adds cpu_fit_s, which then took in every fit run side by side and any of the
model's side fits that had ended, to the settling run; the "after" chain is the bench's own sum of
the runs in series, so the two columns are not strictly alike. The "before" loop figures leave out
the runs that cpu_rest_s now counts. The settling run kept its length and its 372-435 accepted and
41-53 rejected points a cycle; its CPU fell by a fifth with no change to its deck, which the other
runs of this rehearsal show as well (doc/bench_cpu.md, "Measured in CI (147775a)"), so that part of
the fall is the machine's and not the bench's. The loop benches ended 41 minutes into the run.
