# Control logic: ports and registers

The control logic (rtl/ctrl.sv and the modules below it) starts the loop, picks the oscillator
band, trims the DTC gain and watches lock. It runs in three clock domains. The sequencer, band
search and lock detector run on the reference (ref, 125 MHz from rx), the accumulator and LMS run
on the divider output (div), and the registers run on the APB clock (pclk). Levels cross between
domains through two-flop synchronisers and words through a toggle handshake, in which the latest
written value wins. The only crossing without a synchroniser is `late`, which lms.sv captures on
the falling edge of ref, in the middle of its stable window, and uses on the next div edge.

## Start-up

After reset everything is off. Software writes FRAC (and, if wanted, DTC_GAIN, ICP and LMS), then
sets CTRL.EN. The sequencer then steps through these states:

| state | code | what happens | leaves when |
|---|---|---|---|
| OFF | 0 | all analog enables low | CTRL.EN = 1 |
| BIAS | 1 | bias_en high | after 125 ref cycles (1 us) |
| VCO | 2 | vco_en high, pre = 2 (0.6 V) | after 32 ref cycles |
| SEARCH | 3 | band search, PFD off | five counts done (about 3.6 us) |
| RELEASE | 4 | pre = 0; pfd_en rises on the next falling ref edge | one cycle |
| WAIT | 5 | lock detector running | lock (next: LOCKED) or 2500 ref cycles, 20 us (next: RESTART, or FAIL on the third timeout) |
| LOCKED | 6 | locked high, LMS runs if LMS.EN | a slip (next: RESTART if CTRL.RELOCK, else LOST) or a FRAC write outside the window |
| LOST | 7 | PFD on, LMS parked, lol high | lock again |
| FAIL | 8 | PFD off, preset held, LOCK_FAIL set | CTRL.EN = 0 |
| RESTART | 9 | PFD off, pre = 2, LMS parked | after 32 ref cycles, into SEARCH |

The band search counts ck2 edges in fcnt over 64 reference cycles for each decision and compares
the count with the target count 64 (14 + F/65536), less half a band step (4.5 counts). Four
successive-approximation decisions find the highest band that still counts below that threshold.
A fifth count measures the other member of the pair that brackets the target, and the nearer band
of the two is kept. Frequency rises with the band code. The count of the kept band (c_band) and
the measured count step between the two bands are kept for FRAC writes and can be read in BAND.

For example, at F = 26214 the target is 921.6 counts. If band 8 counts 919 and band 9 counts 927,
the search keeps band 8, with c_band = 919 and a step of 8 counts.

The lock detector compares the number of ref edges with the number of div edges. The div count is
handed to the ref domain in Gray code and sampled on the falling edge of ref, where it never
changes in lock. Lock is declared after 1024 ref cycles with the difference constant. Any change
of the difference while locked is a slip. A frequency error of 1.4 % therefore shows up within
about 70 cycles.

## FRAC writes while locked

A new FRAC reaches the accumulator on a div edge through the handshake, and the sequencer
compares its target count with c_band. If the two lie within 0.65 of the measured band step, the
loop simply follows, with no break in locked. Otherwise the write clears locked, parks the LMS and
restarts the band search from the 0.6 V preset. A FRAC write during the band search restarts the
search with the new target.

## LMS

The gain word g (7 integer and 8 fractional bits, codes per output period) sets the DTC code
64 + round(g (1/2 - r)) from the accumulator residue r. While locked, every div cycle moves g by
mu = 2^-(MU+1) of a code: up when div came after refd (`late` = 1) with r < 1/2 or before it
(`late` = 0) with r > 1/2, and down otherwise, because a g above its ideal makes div late for
r > 1/2 and early for r < 1/2. A counter adds one for each update that is clipped
(the code or g at its limit) and subtracts one for each update that lowers g. DTC_RANGE is set when
it reaches 256, which is the sign of a DTC too short to cover one output period.

## Ports

| port | direction | width | clock | description |
|---|---|---|---|---|
| ref_clk | in | 1 | | reference from rx, 125 MHz |
| div_clk | in | 1 | | mmd output |
| pclk | in | 1 | | APB clock, asynchronous to the others |
| presetn | in | 1 | async | APB reset, active low, resets the registers |
| rst_n | in | 1 | async | chip reset, active low, resets everything |
| psel, penable, pwrite | in | 1 | pclk | APB3 control |
| paddr | in | 8 | pclk | byte address, word aligned |
| pwdata | in | 32 | pclk | write data |
| prdata | out | 32 | pclk | read data, zero outside a read access |
| pready | out | 1 | pclk | always high, no wait states |
| pslverr | out | 1 | pclk | refused access |
| bias_en | out | 1 | ref | bias cell on |
| vco_en | out | 1 | ref | oscillator on |
| pfd_en | out | 1 | ref, falling | PFD enable, low holds both PFD flops reset |
| pre | out | 2 | ref | filter preset: 0 none, 1 0.45 V, 2 0.6 V, 3 0.75 V |
| band | out | 4 | ref | oscillator cap bank, 0 is the lowest frequency |
| icp | out | 3 | ref | pump current, icp + 4 units of 3.125 uA |
| code | out | 7 | ref, falling | DTC code |
| mod | out | 1 | div | mmd divides by 14 + mod |
| fcnt_en | out | 1 | ref | counter gate, high for exactly 64 ref cycles |
| fcnt_clr | out | 1 | ref | counter clear, 4 ref cycles while fcnt_en is low |
| fcnt_q | in | 10 | static | ck2 count, read 8 ref cycles after fcnt_en falls |
| late | in | 1 | ref, falling | BBPD output, 1 when div came after refd |
| locked | out | 1 | ref | loop locked |
| lol | out | 1 | ref | a slip since the last lock, cleared by the next lock or CTRL.EN = 0 |

## Registers

All registers are 32 bits wide. A write with a value outside the legal range, a write to STATUS
and any access to an unmapped address answer PSLVERR, and nothing changes.

| address | name | access | bits (reset value) | legal writes |
|---|---|---|---|---|
| 0x00 | CTRL | RW | [0] EN (0): run the sequence, 0 turns everything off and clears the errors (DTC_RANGE inside the logic is cleared on the next start, before lock). [1] RELOCK (1): search again after a slip. [2] MANUAL (0): use BAND.SEL, no search | bits 31:3 zero |
| 0x04 | FRAC | RW | [15:0] F (26214), division 14 + F/65536 | 2621 to 49807 |
| 0x08 | BAND | RW | [3:0] SEL (7), the band used in manual mode. Read only: [7:4] band in use, [17:8] c_band, [23:18] count step of the searched pair | bits 31:4 zero |
| 0x0C | ICP | RW | [2:0] pump code (4) | bits 31:3 zero |
| 0x10 | DTC_GAIN | RW | [14:0] g, 1/256 code. A write loads g at once (reset 23552, 92.0 codes); a read returns the present g | bits 31:15 zero |
| 0x14 | LMS | RW | [2:0] MU (3), step 2^-(MU+1) of a code. [3] EN (1), LMS runs while locked | bits 31:4 zero |
| 0x18 | STATUS | RO | [0] LOCKED. [1] LOL. [2] DTC_RANGE. [3] LOCK_FAIL. [7:4] sequencer state. [9:8] lock-wait timeouts so far | none |

Status read through APB lags the logic by a few cycles of the slower clock, because the words
cross by handshake.

## Verification

`make reset` runs tests/reset_tb.sv in Icarus. It holds reset, releases it with div still and
then running, reads every register and counts output bits that are X or Z (logic.reset_unknowns).
`make logic` lints the RTL with Verilator, synthesises it with yosys (no latches allowed) and runs
the command bench `logic` (benches/logic.py). That bench repeats the reset test and then runs
model/logic_tb.sv in Verilator around the real-number analog model on the model's design values,
one case a run, and prints the failed checks as logic.failures.

## Bench results

These figures come from `signoff sim signoff/rudnel.toml logic --corner tt` on this branch, with the
real-number model on its design values (model/design_values.py), not on transistor fits. Every case
passed, so logic.failures = 0, and logic.reset_unknowns = 0. The run took 131 CPU seconds.

| case | checks | result |
|---|---|---|
| cold_low, cold_mid, cold_high | lock at F = 2621, 26214, 49807; vctrl within 0.44-0.76 V; c_band within half a step and 1.5 counts of the target | locked 13.1-13.2 us after CTRL.EN, vctrl 0.664, 0.549, 0.662 V (bands 5, 8, 10) |
| search_sweep | 65 band searches (3.66 GHz oscillator first, then 64 targets over the range) keep a band whose count at the preset is nearest the target within two counts, judged from the block parameters | 65 of 65 |
| band_off | band 5 set by hand at F = 26214, three steps below the nearest band, so vctrl rails: never locked, three timeouts, LOCK_FAIL | LOCK_FAIL after 80 us, vctrl mean up to 1.22 V |
| lms_high, lms_low | gain preset 30 % above and below the ideal 89.61 codes; mean over 20-25 us after lock within 1 code, no DTC_RANGE | 89.60, 89.61 codes |
| lms_offset_plus, lms_offset_minus | as above with a BBPD offset of +3 and -3 ps; within 3 codes | 90.84, 89.66 codes |
| lms_mismatch_plus, lms_mismatch_minus | as above with pump mismatch of +3 and -3 %; within 3 codes | 90.88, 89.66 codes |
| dtc_range | DTC range compressed to 450 ps; DTC_RANGE set | set within 30 us of lock, g at its limit of 128 codes |
| frac_hop | hops of +12 MHz, back, -12 MHz, +1.4 %, back; lock at each target with vctrl within 0.35-0.85 V | +12 MHz and back hitless; -12 MHz, +1.4 % and back searched again and locked in 12.1 us; vctrl 0.530-0.733 V |
| frac_step | eight 1.9 kHz steps, then strides to the hitless window's upper edge, its lower edge and back; no drop of locked, no search | none; vctrl 0.467-0.775 V |
| frac_in_search | FRAC moved by 12 MHz during the search; lock at the new target | vctrl 0.712 V on band 8 |
| temp_hold | +98 K ramp while locked (-5.9 MHz of oscillator drift); no loss of lock | vctrl 0.550-0.587 V |
| temp_lose | a ramp that moves the oscillator by -109 MHz while locked, beyond any band's reach; loss of lock and a fresh lock | lock lost, relocked on band 11 at 0.547 V |
| apb | refused writes (FRAC 2620 and 49808, bits above each field, STATUS, unmapped and misaligned addresses) answer PSLVERR and change nothing | all refused, registers unchanged |
| slip | one div edge swallowed while locked; lol within 1 us and a fresh lock | lol and STATUS.LOL set, relocked 12.1 us later |

The design values give each band about 1.3 % of tuning either side of its centre, so a band one
step from the nearest still reaches the target at about 0.83 V. The band-off case therefore uses
the highest band whose whole curve lies 1 % below the target. With the design values' drift of
-60 kHz/K, the ramp that outruns the pump is 1824 K, far beyond the specification's temperature
range. That case exercises the logic's response to a drift the loop cannot follow; it does not
claim that such a drift happens.

The planted fault tests/faults/lms_late_lag.patch (late taken one div cycle late) was applied to
a copy of this branch and the same command was run. The LMS cases then ran g to 0 or to 128 codes
and DTC_RANGE failed, so logic.failures was 11.

## Bring-up code

sw/bringup.c is the bring-up in plain C (gcc -O2), with the register map in sw/rudnel_regs.h. It
sees the chip only through four functions that the platform gives (sw/bringup.h): apb_write and
apb_read, which return 1 when the access answers PSLVERR, wait_ns and a free-running time_ns. In
`make bringup` these come from sw/harness.cpp, a Verilator main around rudnel_model built from the
same sources as the model runs, which drives pclk (50 MHz), both resets and APB from C++ and moves
time only through the timing scheduler. The harness also stops at 1 ms of simulated time and
reports the model's assertion count.

The code writes FRAC and reads it back, then checks that five illegal writes (FRAC 2620 and 49808,
FRAC with bit 16 set, ICP 8 and a write to STATUS) answer PSLVERR and leave the register as it
was. It writes ICP and LMS with their reset values and reads them back, presets DTC_GAIN to
92.0 codes and sets CTRL to EN and RELOCK. The DTC_GAIN preset is not read back, because a read
returns the gain in use, which takes the write only once div runs. Then it polls STATUS through
three waits, each bounded by a count of polls.

| wait | polls | apart | done when the state is |
|---|---|---|---|
| start-up | 100 | 100 ns | SEARCH or later |
| band search | 200 | 100 ns | RELEASE, WAIT or LOCKED |
| lock | 600 | 200 ns | LOCKED |

The lock wait outlasts the sequencer's three 20 us lock waits, so a loop that cannot lock ends in
LOCK_FAIL rather than in our own timeout. Once locked, LMS runs for 64 polls 1 us apart, each of
which reads STATUS and DTC_GAIN, and the gain reported is the mean of the last 32 reads, in codes
per output period. Every poll checks the error bits first. Each way out prints a line starting
"error:" and ends with one "result:" line and its own exit code.

| code | result | cause |
|---|---|---|
| 0 | LOCKED | locked through the LMS run; band and DTC gain reported |
| 2 | BUS_ERROR | a legal access answered PSLVERR |
| 3 | NOT_REFUSED | an illegal write was taken, or a refused one changed the register |
| 4 | READBACK | FRAC, ICP or LMS reads other than written |
| 5 | LOCK_FAIL | STATUS.LOCK_FAIL or state FAIL |
| 6 | LOSS_OF_LOCK | STATUS.LOL or state LOST |
| 7 | DTC_RANGE | STATUS.DTC_RANGE |
| 8 | TIMEOUT_START | still in OFF, BIAS or VCO after its polls |
| 9 | TIMEOUT_SEARCH | still in SEARCH after its polls |
| 10 | TIMEOUT_LOCK | not locked after its polls |
| 11 | UNEXPECTED_STATE | a state that does not belong to the wait, a state code above 9, or lock gone without LOL |
| 12 | MODEL_ASSERTIONS | the model counted a failed assertion (set by the harness) |
| 13 | HARNESS_ERROR | the model finished by itself, or the simulated-time limit was reached (set by the harness) |

Exit code 1 is left to crashes. tests/test_bringup.py runs the same C file on a scripted register
block (tests/bringup_bus.c) and reaches every code from 0 to 11 there.

The bench benches/bringup.py builds once and runs two cases on the design values, written as the
logic bench writes them. The design case must end in LOCKED with a gain within 10 % of the ideal
gain of the logic bench. The dtc_short case (the DTC range cut to 450 ps, below the 556 ps output
period) must end in DTC_RANGE. It prints bringup.failures, the cases that ended otherwise plus the
model's assertions. Under signoff each case's output stays in its log in the run folder, because
signoff takes an "error:" line in a command's output for a failed run, and `make bringup` passes
--echo to print it.

These figures come from `signoff sim signoff/rudnel.toml bringup --corner tt` and `make bringup` on
this branch, which printed the same lines.

| case | result | details |
|---|---|---|
| design | LOCKED, exit 0 | start-up done 1.50 us after EN, band search 5.08 us, locked 13.3 us on band 8 (c_band 924, step 9 counts); DTC gain 89.338 codes against the ideal 89.606 (-0.3 %) |
| dtc_short | DTC_RANGE, exit 7 | locked 13.3 us after EN on band 8, DTC_RANGE seen 21.2 us after EN with g at 127.996 codes |

Both runs had no model assertion, so bringup.failures = 0. The bench took 67 to 75 CPU seconds in
its three runs, nearly all of it the Verilator build. With tests/faults/lms_late_lag.patch applied to a copy, the same
bench gave bringup.failures = 2: the design case ended in DTC_RANGE with g at its limit, and the
short DTC ran g down to 0 and stayed locked without DTC_RANGE. Only the 450 ps range is run here.
The 560 and 600 ps ranges of the design review are not.
