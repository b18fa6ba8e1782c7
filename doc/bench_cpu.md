# CPU of the benches

## Measured at tt

Each bench ran alone or beside one other bench, on 2026-12-24 between 07:23 and 08:55, on this
machine with 8 cores shared with other work (load 2 to 9). Command: `/usr/bin/time -v signoff sim
signoff/rudnel.toml BENCH --corner tt --out build/work/NAME`, with `-j 1` for the benches of
several runs, on branch cpu between 0c5fc0a and afa2018 (decks and circuits the same in both),
with the drawn pump and bias extracted and the other cells from their schematics. CPU is the
process tree's user plus system seconds, read by `time`. The model bench ran under `taskset -c
6,7`, its three block decks on two cores. The loop and flow benches were not measured here.

| bench | run | corner | CPU s | wall s | costliest part |
|---|---|---|---|---|---|
| vco | `vco` | tt | 1354 | 1406 | one deck; the 1.26 us start and supply-step run is 1260 of its 1597 simulated ns at a 5 ps step (about 79 % by simulated time, an estimate) |
| cp | `cp` (the 20 mismatch samples of cp_mismatch) | tt | 161 | 188 | 20 runs of 5.6 to 13.0 s elapsed each |
| cp | `cp --samples 0` (nominal) | tt | 10 | 11 | one run |
| pfdcp | `pfdcp` | tt | 445 | 445 | one deck: a 2 us preset-hold run, two 225 ns locked runs, two 5 ns gain runs |
| dtc | `dtc` | tt | 82 | 84 | one deck |
| pfd | `pfd` | tt | 119 | 119 | one deck, 24 ns at a 2 ps step |
| pfdsign | `pfdsign` | tt | 327 | 328 | one deck, 245 ns at a 20 ps maximum step (ss 300 and ff 378 CPU s in runs beside it) |
| mmd | `mmd` | tt | 386 | 402 | one deck: 62 ns at 1.8 GHz and 54 ns at 4.2 GHz, 5 ps step |
| fcnt | `fcnt` (27 C and the 125 C condition of fcnt_hold_hot) | tt | 784 | 786 | two runs of 1537 ns: 408 s and 374 s elapsed |
| fcnt | `fcnt --at temp=125` | tt | 382 | 390 | the 125 C run alone |
| model | `model` | tt | 928 | 490 | block decks 869 s (cp_pulse 310, dtc 120, tune0 113, tune1 112, isf 61); Verilator build and runs the rest |
| logic | `logic` | tt | 74 | 64 | two workers |
| bringup | `bringup` | tt | 81 | 80 | two workers |
| cp (drawn) | `signoff run signoff/cp.toml -j 1`, whole | tt, ss, ff | 417 | 446 | 60 mismatch runs (440 s wall); extraction, LVS, DRC and the fault 50 s |

The pfdsign row is from a later run: `/usr/bin/time -v signoff sim signoff/rudnel.toml pfdsign --corner C
--out build/work/pfdsign_C` at tt, ss and ff side by side (2026-12-25, 21:11-21:18, branch pfdsign, the
deck's circuit and run settings as committed there), with the drawn pump and bias extracted and the other cells from their
schematics. ngspice's own run.log gives its elapsed time only: 324, 297 and 376 s.

`make model CORNER=tt` on a fresh clone (netlists and GDS built first) took 1071 s of CPU and
573 s of the clock; its block decks read 999 s of ngspice CPU against 869 s in the run above, so
the same bench varies by about 15 % with the machine's load. Again on a fresh clone of 8951c5d
(2026-12-24, beside two loop runs) it took 1,060 CPU s and 398 s of the clock, and
`make loop CORNER=tt` on a fresh clone of 318922d took 6,173 CPU s and 61 minutes, both to exit
status 0 (`/usr/bin/time -v`).

## What the sum predicts for CI

signoff runs each bench at tt, ss and ff except logic, bringup and flow. The tt figures stand in
for all three corners here, which is an estimate: ss and ff were not measured.

| part | CPU s |
|---|---|
| vco, cp samples, pfdcp, dtc, pfd, mmd, fcnt, model: 4259 a corner, three corners | 12,777 |
| logic, bringup | 155 |
| faults: pfd_reset_resistor (pfd at three corners), lms_late_lag (logic), fault_pump (model at three corners) | 3,216 |
| `signoff run signoff/cp.toml` | 417 |
| sum of the above | 16,565 |
| loop, three corners (doc/loop_cost.md, CI rehearsal of 7991620, not measured here) | 21,775 |
| flow, once (doc/flow.md, not measured here) | 509 |
| all | about 38,850 |

The pfdsign bench and its planted fault pfd_input_precharge came after these sums and are not in
them: about 1,000 CPU s for the bench's three corners (327, 300 and 378 s in the runs above) and
about as much again for the fault, which reruns it at three corners.

The sum is about 3,900 s above the 35,000 s aim before the unit tests, the builds and signoff's
own work. The benches other than the loop take 16,565 s, more than a 2-core machine has in 120
minutes (14,400 s). The model bench ran six times (three corners and fault_pump's three, until 8951c5d moved
that fault to the pump bench), 5,570 s in all. The whole `.ci/run` measured 49,600 s in the review's clean-clone run; this sum does not
account for the 10,700 s between the two.

## Measured in CI (59ab7c7)

The CI rehearsal of 59ab7c7 (2026-12-24, `.ci/run` on a clean clone) printed 5989 s of wall time
and 42,638 CPU s (user 42,379, system 259) for the script and its children. bench_times gave, in
CPU s for tt, ss and ff: loop 6005, 5875, 6354; model 1434, 1396, 1411; fault_pump's model runs
1340, 1255, 1286; flow 683; bringup 109; logic 96; lms_late_lag 96 (27,340 s over these 13 runs).
The deck benches print only ngspice's elapsed time, which signoff's lower priority stretches:
vco 5057-5240 s, pfdcp 3987-4181, mmd 2104-2975, fcnt 1471-1726, cp 658-764, dtc 657-669, pfd
245-256 a corner. With the deck benches at their tt figures above (about 3,330 s a corner, 10,000 s
for three) and the drawn blocks' run, the benches come to about 38,000 s; the unit tests took 80 s
of the clock, and the builds, extractions, LVS, DRC and signoff's own work the rest. The whole is
7,600 s above the 35,000 s aimed at, and 42,638 s is 89 minutes of all 8 cores, so no order of the
runs brings CI under 60 minutes on this machine; a 2-core machine (14,400 s in 120 minutes) is
three times short.

## Cuts after that rehearsal

- fault_pump reran the model bench at three corners (3,881 CPU s in that rehearsal). It now
  aims at the pump bench's row cp_gain, whose bench takes about 10 s a corner (doc/model.md,
  "Planted fault"); the patched copy read 5.62 against 7.6 to 8.4 (`signoff sim
  signoff/rudnel.toml cp --corner tt`, 2026-12-24).
- The oscillator bench's start run (1.26 us of the tank with a 5 ps maximum step) was run alone
  at tt with a 10 ps maximum step beside the 5 ps one (by hand in /tmp, 2026-12-24, the bench's
  own deck cut to that run; `benches/vco_post.py` read both): 645 against 1,092 CPU s, start
  time 413.0 against 413.9 ns, but the tank read 0.31 % slow (3.548065 against 3.559257 GHz) and
  the supply-step figure 63.2 against 66.2 MHz/V. Not adopted: the run's frequencies would carry a
  step-size error larger than the effects it reads.

## Measured in CI (ca50166)

The CI rehearsal of ca50166 (2026-12-25, `.ci/run` on a clean clone, this machine with 8 cores and
no other work) printed 5264 s of wall time and 37,537 CPU s (user 37,310, system 228), against
5989 s and 42,638 s for 59ab7c7. bench_times gave, in CPU s for tt, ss and ff: loop 5830, 5619,
6090; model 1388, 1354, 1364; flow 660; bringup 107; logic 103; lms_late_lag 93; fault_pump's pump
runs 8, 6 and 11 s of ngspice's elapsed time (22,607 CPU s over the 10 command runs). The last run
ended 86.5 minutes after signoff's first started (pfd_reset_resistor); the oscillator bench ended
last of the benches, 84.3 minutes in. The run is still 2,537 CPU s above the 35,000 aimed at, and
37,537 s is 78 minutes of all 8 cores, so it cannot end within 60 minutes here.

A second clean-clone run of the same work (df7072f, 2026-12-25, which differs from ca50166 in docs,
a test helper and the pump post-processor's choice of sweep voltages only) took 5700 s and 41,013
CPU s: loop 6519, 6337, 6806 and model 1539, 1502, 1521 CPU s at tt, ss and ff, each 7-12 % above
the run before. The same benches on this machine vary by about a tenth from run to run, so the
35,000 s aim needs a margin of that size as well.

## The loop bench's own CPU lines

Until 147775a the loop bench printed the CPU of its fits (cpu_fit_s, which also took in the model's
pump and filter fits when they had ended by then), of the settling run, of the hold run and of the
top deck, and nothing for its other runs: the model's pulse fit (the same deck as the model bench's
cp_pulse, 450-530 s a corner), its pump and filter fits, the model's Verilator build and step, the
logic's power (about 90 s at tt) and the placement runs. bench_times adds a bench's cpu lines, so
its loop figures were short by those runs. The bench now prints cpu_rest_s, the CPU of its process
tree (its own and every child it waited for) less the other four lines, and cpu_fit_s takes the fits'
runs only. It also prints the chain: the fits in series (warm-up, band sweep, the slowest tuning run,
the lock-point warm runs), then either the chain deck, the placement run and the settling run, or
the top-deck lock-point pairs (the slower run of each) beside the chain deck and the hold run, then
the ten cycles; loop.chain_min is the longer of the two strands in CPU minutes.

Runs: `signoff sim signoff/rudnel.toml loop --corner C --out build/work/loop_C` at tt, ss and ff,
side by side on this machine with little else running (2026-12-25, the code of 147775a):

| corner | cpu_fit_s | cpu_settle_s | cpu_hold_s | cpu_tr_s | cpu_rest_s | settling strand, CPU s | top-deck strand, CPU s | chain_min |
|---|---|---|---|---|---|---|---|---|
| tt | 841 | 2337 | 323 | 1604 | 618 | 3077 | 2137 | 51.3 |
| ss | 851 | 2234 | 321 | 1491 | 518 | 2986 | 2061 | 49.8 |
| ff | 877 | 2329 | 314 | 1410 | 493 | 3106 | 2208 | 51.8 |

The settling runs took 2234-2337 CPU s here against 2575-3066 s in the clean-clone CI runs of
ca50166 and df7072f, where every core was busy: the same run costs more CPU on a loaded machine.
cpu_rest_s adds 500-620 s a corner, some 1,600 s for the three, to what bench_times counted before;
the bench's whole CPU was 5,723, 5,415 and 5,423 s at tt, ss and ff. The chain is at 50 CPU
minutes here and above it under CI's load (next section).

## Measured in CI (147775a)

The CI rehearsal of 147775a (2026-12-25, `.ci/run` on a clean clone, this machine with 8 cores and
no other work) printed 4167 s of wall time and 29,890 CPU s (user 29,700, system 190), against
5264-5700 s and 37,537-41,013 s for the two runs before. bench_times gave, in CPU s for tt, ss and
ff: loop 5230, 4896, 4960 (now with cpu_rest_s, 553, 459 and 464 s of it); model 1168, 1146,
1154; flow 540; bringup 94; logic 84; lms_late_lag 69. The loop's chain (loop.chain_min) was 47.7,
45.3 and 47.7 CPU minutes, within the 50 aimed at; the settling runs took 2085-2219 CPU s and the
lock-point search at ff needed one pair. The loop benches ended 41 minutes after signoff's first
run started, the oscillator bench last of the benches at 64.5-66.7 minutes (of its 120), and the
last fault at 68.3. Every bench ended within three quarters of its time-out.

Between this run and the one before: the chain and top decks' operating point by dynamic gmin
stepping (the mmd start state; about 160 CPU s a corner less), the top deck at ff with the
oscillator's slow nodes held (one lock-point pair instead of three), 25 s a corner more for the
DTC's kick and noise decks. The rest of the fall is not explained by these changes: the same
unchanged runs took less CPU than before, the settling run at tt 2219 s here, 2337 s beside two
other loop benches on a quiet machine, and 2726 and 3066 s in the two CI runs before, and the model
bench 1146-1168 s against 1354-1539. The cause of that spread was not traced, so the margin below
35,000 s is to be read with it. So the 35,000 s aimed at is met with some 5,000 s to spare,
and 60 minutes is not: 29,890 s is 62 minutes of all 8 cores at best, and the oscillator bench at
signoff's lower priority ends some 26 minutes after the loop benches.

## Measured in CI (57812ae)

The CI rehearsal of 57812ae (2026-12-25, `.ci/run` on a clean clone, this machine with 8 cores and
no other work), the first with the pfdsign bench and the planted fault pfd_input_precharge, printed
4611 s of wall time and 32,393 CPU s (user 32,191, system 202). signoff's own table gave, in CPU s
for tt, ss and ff: loop 5148, 4960, 4872; model 1202, 1166, 1180; flow 554; bringup 94; logic 83;
lms_late_lag 78. The deck benches print ngspice's elapsed time only: pfdsign 535, 469 and 526 s,
and the fault's three pfdsign runs 323, 297 and 371 s. The loop's chain (loop.chain_min) was 48.3,
47.5 and 47.7 CPU minutes. The oscillator bench ended last of the benches, 67.8-69.2 minutes after
signoff's first run started (of its 120); signoff runs the planted faults after the benches, and
pfd_input_precharge ended last, at 75.4 minutes. Against 147775a the run took 2,500 CPU s and 7
minutes more, about what the pfdsign bench (1,530 s) and its fault (990 s) ran for.

## Measured in CI (f961524)

The CI rehearsal of f961524 (2026-12-26, `.ci/run` on a clean clone, this machine with 8 cores),
the first with the row lms_gain, printed 5381 s of wall time and 38,107 CPU s (user 37,873, system
234). signoff's own table gave, in CPU s for tt, ss and ff: loop 6185, 5823, 5967; model 1411,
1373, 1405; flow 667; bringup 114; logic 99; lms_late_lag 90. The deck benches print ngspice's
elapsed time only: pfdsign 555, 523 and 598 s, and the fault pfd_input_precharge's three runs 377,
353 and 424 s. The loop's chain (loop.chain_min) was 57.5, 55.2 and 57.3 CPU minutes at tt, ss and
ff. The oscillator bench ended last of the benches, 79.6-80.7 minutes after signoff's first run
started (of its 120), and pfd_input_precharge ended last of all, at 87.8 minutes. Against 57812ae
the run took 5,700 CPU s and 13 minutes more. The loop bench's decks did not change between the
two, yet its three corners took 2,995 CPU s more (its chain 16-20 % more a corner); the model
bench's records grew by one column and its runs were otherwise the same, and it took 641 s more.
So most of the rise is this machine running the same work slower on that day; the cause was not
traced.
