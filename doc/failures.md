# Design failures

Each entry is a design failure met while building Rudnel, with its cause and the fix.

## Oscillator

**Varactor gates tied to the tank.** The tank's common mode of about 0.5 V put the varactors'
capacitance step near vctrl = 0.2 V, so 0.35-0.85 V tuned only 45 MHz. The gates are now
AC-coupled to the tank through cap_cmim and biased near 1 V from a replica.

**Tail out of saturation.** With 30/60 um pairs the tail node sat at 1.07 V, band 0 swung
0.34 V peak-to-peak and the core drew 1.13 mA at ss. The pairs were widened to 80/160 um, which
brings the tail node to 0.87 V and the ss current to 1.58 mA.

**Varactor bias from the tail node.** The tail node reads 1.07 V at rest and 0.87 V while
oscillating, and the 20 kohm gate feeds follow it in about 14 ns, so short tuning transients
read up to 0.2 V of bias error. The bias now comes from a quiet 1/40 replica of the core stack.

**Tuning points grouped by vctrl's mean.** At ff the varactors' current at twice the oscillator
frequency ripples vctrl by 25 mV and lifts its mean by 12 mV, so the post script lost the 0.6 V
point and exited. Points are grouped by the voltage behind the bench's source resistor.

**Pushing of 120-213 MHz/V.** The tail current was k·vdda/Rb, and the replica that biased the
varactor gates hung from vdda through a PMOS with 0.18 V across it, deep in triode. Long hand-run
decks at tt (band 7, 0.6 V, 120-150 ns at each supply) split the settled -129 MHz/V: with the tail's
source-gate voltage held it read -67, with the varactor taps held -56, with both held -16, and with
an ideal tail current and the taps held -4.6. So each bias path was worth 40-70 MHz/V and the tail's
own output conductance about 11 MHz/V (its 160 um were in triode with 0.35 V across them). The tail
now copies a current-mode bandgap straight from its PMOS gate, the tail is 640 um wide, and the taps
come from a flipped voltage follower.

**Replica fed from a long PMOS near the rail.** A first cure kept the replica stack and fed it from
a 2 um PMOS mirror. vrep still moved 0.15 V per volt of supply and pushing read -39 MHz/V settled:
with 0.15 V across it at 125 C even a weak-inversion source loses about 37 % of its current per
volt. The follower's PMOS now carries a fixed current with its drain 0.5 V down, and a shunt NMOS
takes whatever the feed gives beyond it, so the feed may sit in triode.

**NMOS mirror between the bandgap and the tail diode.** Copying the bandgap current through an
NMOS sink into the old PMOS diode left 23 %/V on the tail current, from the sink's drain following
vdda. The tail now takes the bandgap's PMOS gate itself. Its sources have the tail's length, and the
bandgap's loop moves that gate to hold their current as vdda moves, which holds the tail's as well.

**Pushing read from the operating point.** The bench took each supply from an operating point with
the tank at rest, where the tail node sits 0.2 V above its running value. Released from there, the
tail's drain charge kicks its filtered gate and the varactor gates' coupling capacitors start off
their running charge, and both settle over 100-300 ns. The first build's 174.8 MHz/V was -129
settled. With the new bias the cold start read 20-36 MHz/V against about 1 MHz/V settled. Every run
now starts with the tank's common mode and the tail node held at the running values of the run
before it. In hand-run decks that start read within 3 MHz/V of a 150 ns run at tt (first follower)
and, on the final circuit at ff, 14 MHz/V at 2 ns against 17 MHz/V settled after 60-100 ns; the
bench's ff figure, started from band 7's state, reads 11 MHz/V, so it is about 6 MHz/V low there.

**Temperature option undone by reset.** In ngspice, `option temp=-40` followed by `reset` runs at
the deck's own temperature again. The drift runs set the temperature after the reset, and a pnpMPA
thermometer in the bench must fall 0.2-0.4 V from the cold to the hot run or the figure is refused.

**Kvco flatness of 13-21 % (open).** Two taps 0.15-0.18 V apart give a bell-shaped Kvco that peaks
near 0.55 V, with the 0.4-0.5 and 0.7-0.8 V slopes 20-35 % under the peak. The upper tap cannot
rise above about 1.03 V, because the follower's feed needs 0.1 V from vdda at ss, so no third tap
fits above it. Attempts (vco bench, schematic, tt/ss/ff, worst band): the rebuilt bias with vrep one
NMOS and one PMOS threshold up and the lower tap at 0.85 read 15.9/22.7/21.5 %; vrep one PMOS
threshold above a bandgap drop on rppd, which keeps the varactors' overdrive over process, with the
lower tap at 0.82 read 14.5/21.1/13.2 % with its follower short of feed at tt (next note); with the
feed widened and RN at 69 k it reads 16.8/16.3/17.6 %. Not tried yet: an upper varactor of shorter channel,
whose lower threshold moves its step up in vctrl, and a lower tap near 0.7.

**Follower feed too weak at ss, -40 C, 1.14 V.** That crossing read 65 MHz/V of pushing. vrep's
target is highest there (slow, cold thresholds), 1.09-1.12 V, and the 8 um feed with 30-50 mV across
it gave less than the follower and the ladder draw, so the shunt was off and vrep followed vdda. At
tt the same feed was already short of the raised target of the second attempt, which held vrep
13 mV low. The feed is now 24 um (65 uA, 20 uA at 55 mV) and RN is 69 k, which puts the target at
0.99 V at tt and 1.07 V at that crossing. Hand-run DC sweeps from 1.14 to 1.26 V move vrep by 5 mV
at tt and 10 mV at that crossing.

**Open: no tail headroom at ss, -40 C, 1.11 V.** The ss crossing at -40 C reads pushing of
110 MHz/V (vco bench, schematic). Its low step, 1.11 V, leaves the tail in triode: the core draws
1.46 mA against 1.62 mA at 1.14 V and runs 5.6 MHz slower, while 1.14 to 1.17 V moves it 1.0 MHz.
The follower's target, 1.07 V there, also leaves it little feed. Not fixed yet; a wider tail or a
lower follower target are the candidates.

## Receiver and DTC

**Corner spread of the DTC range.** An inverter driving the switched capacitors directly spread
the range by 2.55 from ss to ff, so 600 ps at ff meant a 12 ps LSB at ss. The capacitors are now
charged through an rppd resistor, whose corners move about 10 %, and the ratio is 1.60.

**INL bow of 32 ps.** The sense inverter's delay grows with the square root of its input ramp
time. A strong sense inverter and a fixed 60 fF load brought the INL to about 9 ps at tt.

**Steps at the bit carries.** The kit's junction-area formulas differ between one finger and
several, so the small bits' switches carried relatively more junction capacitance (DNL 0.6 LSB).
Every switch now has an even number of 0.15 um fingers, and the DNL is 0.15 LSB at ss.

**Loaded node not discharged at ss.** At code 127 the node's time constant is about 0.9 ns, so it
was still 24-49 mV above ground at the next rising edge. That bent the INL by 16 ps and made the
delay depend on the previous code by up to 23 ps. A pull-down driven from the input now clears
the node while the input is low.

**Timing the first edge after the operating point.** The first edge read an LSB 4 % off the
steady state, because the receiver's coupling capacitor had not reached its running charge. The
stimulus now starts at mid-swing and times an edge that follows a full fall; the bench prints the
repeat error against the next edge (0.9-2.0 ps).

**Code change while refd is high.** At ss a code step from 0 to 127 with refd high pulls the
loaded node through the sense threshold and puts an extra rising edge on refd. The code must
change only while ref is low.

**Delay remembering earlier codes.** A bit turned off while its load node was still high (the
code moves just after ref falls, before the second stage has cleared) left its floating plate
near 0 V, so the clear pushed the plate below ground, where the switch clamped it. The charge
that stayed relaxed over many cycles, fastest at 125 C. On the DTC bench's two-pass sequence a
code's delay moved by up to 2.27, 3.01 and 1.96 ps (tt, ss, ff, schematic) with the previous
code, worst at code 0. Each stage now grounds the plates of bits 4 to 6 for 1.5 to 2.3 ns after
its input falls (a NOR of in and an RC-delayed clear), so each rising edge finds them floating
with no charge; the same bench reads 0.26, 0.70 and 0.40 ps, the rest from the four small
plates, which have no reset.

**Plate resets that cost range or linearity.** Resets gated by clear on all seven plates, as
large as the switches, took 17 % of the range at ss (ff would fall to about 540 ps), and at half
size 10.5 %. Minimum resets on the small plates and scaled ones above, still gated by clear,
held the plates at 0 V while the load node began to rise, and the small, fast plates caught more
of that than their share: DNL 0.83 LSB at tt. The one-shot fixed the timing, but a minimum reset
on each of the four small plates adds a fixed drain to each, which left DNL at 0.38 LSB. Resets
on bits 4 to 6 alone are binary like their switches; range 814, 1026 and 641 ps, DNL 0.10, 0.18
and 0.08 LSB (tt, ss, ff). Adding minimum resets on bits 2 and 3 as well brought the history at
ss to 0.13 ps but the DNL to 0.24 LSB, and was left out.

**Settling-run phase errors that were not the DTC's.** The settling run of the loop bench steps
up to 200 ps (the oscillator stand-in lands a point every half period, about 140 ps) and bounds
the step only near the refd and div thresholds and while the pump switches, so the receiver's
and DTC's ramps before refd rises are taken in a few long steps. Hand runs of receiver and DTC
alone with that step control and a free-running oscillator stand-in (tt, a fraction of 17000)
read delays up to 41 ps short and 21 ps long against a 5 ps step, in bands of neighbouring codes;
at ss, on the five codes of F = 26214 with a 200 ps step and no oscillator, they read 83 ps short
to 48 ps long. Bounding the step to 10 ps from the edge of ref_in to the edge of refd brings the
tt runs within -1.1 to +0.3 ps (not yet run at ss).
The loop bench does not have that bound yet; the DTC bench keeps a fixed 15 ps step.

## Charge pump and bias

**Net names that differ only in case.** xschem keeps the case of a label and ngspice folds it, so
two nets of the pump became one, shorting the reference leg to the copy leg (28 % Icp error).
Every net name is now distinct in lower case.

**Mismatch set by the source switches.** The kit's length spread moves each minimum-length
switch's 9 mV drop by about 1.5 %, which is 0.3 % of current per switch with the bottom devices
in weak inversion; the worst of 20 samples reached 3.00 %. Wider switches, one per unit, bring
the sigma to 0.22 %.

**Output stacks sinking after switch-off.** A source switch left the weak-inversion bottom device
draining the output while its source rose, a net -21 uA (0.84 ns of Icp a cycle). Park devices
now hold each stack's source a threshold from the far rail, and smaller bottoms cut the source
capacitance.

**Bias lines kicked by the switching.** The source swing coupled through Cgs onto the bottom-gate
lines, and the pump gave 37 % of its gain at small skews. 3.7 pF of cap_cmim on each line brings
the gain near ideal at small skews.

**PFD outputs too weak for the switches.** dn reached 0.8-0.9 V within the minimum pulse. Each
switch input now has its own inverter inside the pump.

**Bench running a self-started oscillator.** A powered oscillator on vctrl started by itself and
each locked run took 8 minutes; the bench now loads vctrl with an unpowered oscillator and
measures the gain on a second, powered one.

## Dividers and counter

**div2 with its inputs DC-coupled.** With 0.6 V on the clock gates the tail node sat at 0.05-0.2 V
and the latch stayed balanced. The tank nodes are now AC-coupled through cap_cmim onto a
0.85 vdda bias.

**div2 at ss with the first sizing.** The lv NMOS needs about 0.8 V of gate drive at the latch's
current density, so at ss the regeneration gain fell below 1 and the swing shrank each cycle.
16 um pairs, 1 kohm loads, tails of 8 reference units and the raised clock common mode fix it.

**mmd miscount at 2.1 GHz, ss.** The path from ck2 through the first cell's output and the second
cell's modout into the first cell's swallow stage took 512 ps against a 476 ps period, so it
swallowed twice. The a and m output stages, the fout inverter and the first-stage pull-ups were
upsized; the path now takes 436 ps, which leaves only 40 ps at ss and 2.1 GHz.

**Oscillator-to-ck2 delay wrapped around a period.** The first measurement read 209 ps at ss
against a true 348 ps. It is now taken in two steps through the slave latch, each shorter than a
period.

**mmd bench too slow.** With the counter in it and a 2 ps step it took 944 s; the counter is now
stood in for by its input capacitance in that bench, and the step is 5 ps. The counter bench's
window was cut from 64 to 36 reference periods (518 edges, bit 9 set), since the full window took
5-8 CPU minutes a corner.

**Divider bench, no operating point at ss, -40 C, 1.14 V.** With the oscillator stand-in at rest,
div2's latches sit balanced and its self-biased output parks ck2 at its trip point (0.51 V); the
2/3 cells' clocked nodes xa, xb and xm are then held only by the leakage of transistors that are
off, too little at -40 C for ngspice: gmin and source stepping failed and every node went to NaN,
ngspice naming the bias cell's pnpMPA only because it reported trouble there last. The bias cell
alone solved at that corner; without the bias cell the deck still failed, without the mmd it
solved, and at tt the same deck had been rescued only by source stepping. Fix: the bench starts
xa, xb and xm of the three cells at 0 V for the operating point alone; the counts are read after
10 ns as before.

## PFD, filter and BBPD

**PFD reset pulse of 337 ps.** A NAND, four inverters and a second NAND in the reset path, with a
heavily loaded flop output, made the minimum pulse far too long. One 4-input gate now drives the
reset driver directly.

**upb early by 5.8 ps.** The pass gate standing for the first inverter of the complement path was
faster than that inverter; it was resized to 0.4/0.9 um.

**PFD offset of 0.76 ps and 1.3 times the gain near zero.** The reset gate's series stack was
asymmetric, and its kickback reached the outputs through the shared flop output. Stacks in both
orders and a separate copy of the flop output for the reset fixed both.

**PFD minimum pulse spread over corners.** Pure gate delay gave 120 ps at ff. A resistor in the
reset path makes part of the delay an RC, which brings it to 146-257 ps over the corners.

**Filter presets 6 and 12 mV low.** The ladder's top and bottom switches were unequal and too
resistive; they are now large and matched.

**Filter preset limited by R1 C1.** C1 charged through R1 with a 390 ns time constant. The preset
now switches C1's plate directly, from 750 ohm ladder units.

**BBPD against a vdda/2 reference.** The reference side had about 0.2 V of overdrive, so a d edge
100 ps late still won. d now reaches the latch as a full-swing pair.

**BBPD sampling late.** The StrongARM latch decides 25-60 ps after its clock edge. The d path is
two stages longer, with a long-gate stage and an RC trim, which brings the offset within 0.4 ps.

**BBPD slow to settle near balance.** The winning side's input device turned off on d's edge and
left no discharge path (1.8 ns at -1 ps). An always-on NMOS between the inner nodes brings it to
0.5 ns.

**BBPD mismatch offset.** At first sizing the clock buffer's mismatch gave up to 8.3 ps of offset;
four times the widths bring six samples to -2.9 to 0 ps.

**Check decks misread.** In ngspice `>` and `<` inside let and if are redirections, vectors made
after a tran vanish with the next run, and compose parses bare negative numbers as one
expression. The decks use gt and lt, make their vectors first and bracket negative numbers.

**PFD gain near zero against real drivers.** The PFD bench (output buffers driving refd and
div, the BBPD on both lines, the pump's switch inputs on the outputs) reads a pulse-width gain
of 1.26, 1.30 and 1.23 between -10 and +10 ps (tt, ss, ff), against about 1.01 at 1 ns, and
1.23 at ff with a 1 ps step as with 2 ps, so it is not a time-step effect. Without the BBPD it is
the same at tt. The cause is not traced. The earlier hand runs of PFD, pump and bias (Closed
loop, below) read a charge gain near zero of 180-200 uA, near the nominal current.

**PFD outputs that followed their inputs.** Each flop's y had a PMOS on its own input (Mu4, Md4)
that precharged it whenever the input was low, so up (dn) fell as soon as refd (div) fell, reset or
not. The 14/15 divider holds div high for about one ck2 period (about 0.6 ns), so when div rose more
than that before refd, up and dn never overlapped, no reset came, and up stayed high until refd fell
4 ns later: div early by 0.6 to about 4 ns, some 40 % of the reference period, pumped up. Hand runs
of the PFD, the extracted pump and bias at 0.6 V, refd a 125 MHz square and div a 0.6 ns pulse, each
from an obuf (/tmp, 2026-12-25, schematic), net charge a cycle:

| div after refd | tt before | tt after | ss (125 C) before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| -3 ns | +546 fC | -407 fC | +471 fC | -360 fC | +665 fC | -445 fC |
| -2 ns | +561 fC | -276 fC | +486 fC | -254 fC | +672 fC | -297 fC |
| -1 ns | +558 fC | -135 fC | +492 fC | -129 fC | +650 fC | -140 fC |
| -0.3 ns | -40 fC | -41 fC | -39 fC | -40 fC | -40 fC | -40 fC |
| +1 ns | +148 fC | +147 fC | +140 fC | +139 fC | +159 fC | +159 fC |
| +3 ns | +491 fC | +491 fC | +441 fC | +440 fC | +563 fC | +564 fC |
| +7 ns | up 4.05 ns | up 7.19 ns | up 4.07 ns | up 7.26 ns | up 4.03 ns | up 7.15 ns |

The model did not see it: its divider held div for four ck2 periods and its PFD was edge-triggered,
and no transistor run put div ahead of refd by more than its pulse. The flops now hold their state:
no precharge from the input, the input's NMOS on top of the evaluate stack (so y shares no charge
with the stack's middle node while the input is low) and a minimum-width, 0.5 um keeper on y, which
holds it through a whole reference period at 125 C (+7 ns above). The pulses at zero skew grew by
about 10 ps (pfd bench: 197/189 ps up/dn at tt against 180/173). A flop that holds its state no
longer has one operating point with the enable high: at ff the pfd bench's operating point left dn
set, so its first cycle had no dn edge. The bench now raises the enable from a logic output before
the first cycle, as the sequencer does in the product. The pfd_sign row (bench pfdsign, div from the
divider itself) and the planted fault pfd_input_precharge keep it. That bench, with div from the
transistor divider, read before and after (`signoff sim signoff/rudnel.toml pfdsign --corner C`,
2026-12-25, schematic, cp and bias extracted), net charge a cycle for div 3, 2 and 1 ns early:
+668/+584/+561 fC before and -529/-294/-137 fC after at tt, +594/+523/+502 and -484/-285/-136 at
ss, +773/+682/+652 and -553/-306/-139 at ff; wrong_sign 3 before and 0 after at each corner, and 3
at tt with the planted fault applied. The wider pulses lowered the pump's first-span pulse rate
(the model fit's lone-switch charge rate: 0.795 at tt, 0.66 at ff, 0.96 at ss), so the model's
bandwidth fell to 1.63, 1.83 and 1.48 MHz at tt, ss and ff (`signoff sim ... model`, 2026-12-25),
inside 1.4-2.6; phase margin 56.5, 54.7 and 55.4 deg, cold start 10.4, 17.3 and 16.0 us.

**LMS drove the DTC gain the wrong way: the BBPD's sense was the opposite of the logic's.** In
bbpd, div high at refd's edge pulls outn low, the latch gives qe = 1 and late = not qe = 0, so late
is 1 when div rises after refd (the block measurements' BBPD deck read so at tt, ss and ff). lms.sv,
registers.md and the datasheet's port table took late = 1 to mean div first, and model/bbpd.sv
followed the documents, so the model closed LMS the right way while the chip would not. No transistor
run closes LMS: the ten-cycle and settling runs hold g. The model's bbpd now takes its sense from the
measured key `bbpd.late_when_div_late` (the design values and the loop bench's stand-in carry 1, as
the schematic's note says). With the unmended lms.sv (2026-12-26, `signoff sim`, schematic blocks,
pump and bias extracted; the model's first version of the fix, described below):

| run | tt | ss | ff |
|---|---|---|---|
| logic bench (design values) | 11 failed checks: the six LMS cases end at 0 or 128 codes, dtc_range sets DTC_RANGE | | |
| model bench, lms_gain_error_codes (new row lms_gain, at most 3) | 43.37 (g 128 codes) | 60.81 (g 128) | 113.11 (g 0) |
| model bench, cold_start | no figure: F = 2621 never within 10 ppm | no figure | no figure |
| model bench, frac_spur_dbc | -19.6 | -14.2 | -14.8 |

Fix: the logic's sign. lms.sv now raises g when div came after refd with r < 1/2 or before it with
r > 1/2; registers.md and the port table say late = 1 when div came after refd. The circuit is
unchanged, so late_capture and the ten cycles stand as run. After the fix (2026-12-26): logic bench
0 failures, bring-up 0 (g 89.23 codes against 89.61), and tests/faults/lms_late_lag.patch applied
to a copy still gave 11. The model bench at tt, ss and ff gave lms_gain 1.06, 0.79 and 0.43 codes
(each worst at F = 26214) and the same records, column for column, as the CI rehearsal of 57812ae
(cold start 10.44, 17.33 and 16.02 us, spur -55.06, -51.04 and -64.14 dBc). The flow met with 0.434
ns of setup slack (0.698 before), its worst path now the accumulator's product.

A first version of the model's fix drew the random decision inside the BBPD's window straight into
late; with the logic's sign turned, each draw then moved g the other way, an equally likely
realization of the same runs. In it the ss cold start at F = 26214, seed 2, read 10.47 ppm in a
64-cycle window at 29.8 us, so cold_start at ss had no figure (the same runs at tt and ff met: 10.44
and 16.07 us). The model now draws which edge came first and maps that through the sense, which
leaves every run as it was. The row's margin at F = 26214 is thin in either realization: after 20
us those runs read 7.9 and 8.3 ppm at ss and 9.4 and 8.2 ppm at ff in the CI rehearsal of 57812ae.
At this five-cycle residue pattern the sign-sign LMS wanders by about 1.5 codes (68.3 to 69.9 codes
between 26 and 30 us at ss) and the loop's time error moves by some 4 ps within 0.5 us with it. Not
yet addressed: a smaller LMS step once the gain has settled would narrow that wander.

## Counter (fcnt)

**Bits lost hot while counting and while held.** The TSPC toggle flops kept n2 and x with weak
keepers but left n1 floating at 0 while the stage's clock (the previous stage's x) was high and
its own x low. Charge shared from the p-stack's middle node at the toggle put n1 at 0.2-0.3 V,
and leakage lifted it until n2 discharged and the bit flipped. At ff, 1.26 V, 125 C bit 9 was
lost while counting (410 read against 922 edges sent) and the held word fell to 0 within 400 ns
of the stop; at ss, 125 C n1 reached 0.36 V within the 1 us hold, against the roughly 0.35-0.4 V
that flipped the ff case. The bench's 36-period window at the nominal corners (-40 C at ff)
never showed it. A 0.15/2 um NMOS from n1 to the stage's clocked foot, gated by q, now holds n1
low in that state, so every node is driven in all four states of clock and x: n1 peaks at
0.84 mV at ff, 125 C. The bench counts the full 64 periods and holds 1 us, with a row at 125 C.

## PFD and pump static offset

**Parks closing before their switches opened.** At zero skew the pump sank about 7 fC a cycle
(32 ps of static offset at tt in steady state, 17-32 ps over the corners). Each park's inverter took
its input from the PFD complement (upb, dn) while the switch followed up and dnb; upb led up by about
20 ps under the heavier up load and the 64 um up switch gate is slow, so the up park closed 31 ps
before its switch opened (down: 16 ps) and cut the up packet to 15 fC against 22 fC. Each park
inverter now takes its input from its own switch gate, the up one with a 4 um pull-down for its
32 um load, so both parks close 46-50 ps after their switches open at tt; both packets carry
29.5 fC and the offset is 2.1, 3.6 and 0.0 ps at tt, ss and ff. upb and dn drive dummy inverters
that load them as up and dnb are loaded.

**Attempts that missed** (same PFD, pump and filter deck, 14 cycles, tt/ss/ff, against 54/17/46 ps
at a 50 ps step and 43/19/40 ps at 5 ps before the fix; the first five at 50 ps, the rest at 5 ps):
equal 8/4 um input inverters 69/32/58 ps; a 16/12 um up switch driver 78/34/60; PFD output
inverters doubled 45/19/41; bias-line capacitors four and ten times 50/20/32 and 52/22/35; 3.7 pF
on the cascode gate lines 43/20/41 (no change); a diode under each park (50 ps step) 48/15/39;
parks closed late by weak drivers -12/-25/-17, with the source nodes floating; parks gated by a
NAND and a NOR of switch gate and PFD complement 16/7/9.

**Offset window inside the start-up transient.** The locked runs lasted 14 cycles and took C1's
drift over cycles 8-13. The cascode nodes fill from their idle levels over the first 6 cycles and
v1 then relaxes through R1 for about 20 more, so C1 read up to 1.5 fC a cycle more than the pump's
net charge: 11 ps at tt on the fixed pump against 2 ps in steady state. The runs now last 28
cycles with the window at cycles 22-28. The 50 ps maximum step with trap read the old pump 12 ps
high at tt against a 5 ps step; on the fixed pump the pump's net charge at the two steps agrees
within 3.5 ps of offset, and at ff it scatters by up to 0.8 fC (4 ps) from cycle to cycle.

## Closed loop

**Stand-in fitted to a cold oscillator.** The loop bench first fitted the tuning curve from
runs of 4-6 ns a level that started from a kick. The oscillator's tail-gate filter, varactor gate
feeds and replica bias settle over 100-300 ns, and in that time the tank slows by about 10 MHz
(0.3 %), so the fitted lock voltage was 0.46 V where the settled tank needs 0.52 V, and the ten
transistor cycles drifted 20 ps a cycle. A 300 ns warm-up run now reads the slow nodes'
averages, every later transistor run starts from them (.ic, with the tank and the varactor gates
kicked apart together), the tuning levels are held 30-40 ns, and Newton steps on warm runs find
the lock voltage to within 30 ppm.

**Lock point against a stiff control source.** The varactors ripple vctrl by about 25 mV at
twice the oscillator frequency. Against a stiff source the tank ran some hundred ppm apart from
the closed loop, where vctrl is the filter node, and the ten cycles drifted 3 ps a cycle. The
warm-up and chain runs now drive v1 through the loop filter cell.

**Fits without the tank's wire loads.** The warm-up and chain decks left out the 4 fF a side
that the analog top puts on the tank, 0.15 % of its capacitance, so the transistor cycles
started with the tank 650-800 ppm slow at ss and the locked cycles drifted 3 ps a cycle. The
decks now carry the same loads.

**Ten cycles started straight after the PFD turned on.** Enabled straight into the judged
cycles, a 50 ps start error grew to 76 ps instead of shrinking. The pump's cascode nodes filling
from their idle levels was the first suspect; the tank's missing wire loads (above), found later,
account for most of it and were not separated from it. The transistor run now runs eight cycles
in lock first and then steps the reference 50 ps early; the ten judged cycles follow the step.

**Icarus time reversals voiding the run.** When ngspice rejects a time step after the Icarus
side has advanced, the shim prints "Error: time reversal" and the Verilog side runs up to a few
ps ahead for the next events. The bench's error check failed the 13-minute settling run on
these lines at its end. They are now parsed: a reversal over 10 ps anywhere, or any inside the
judged span, voids the run; the others (14 in the tt run, the largest 7.2 ps, all in the first
0.5 us while the loop pulls in) are counted in the log.

**Icarus dividers off by an oscillator cycle.** In the tt settling run the stand-in divider,
then written in Icarus, counted one oscillator cycle too many at 2.32 us (a division of 8.61 ns
against 8.33 ns), and the loop took a 278 ps phase step; at ss the Icarus side ran 103 ps ahead
at 41 ns. Icarus cannot roll back when ngspice rejects a time step after an event. The
stand-in divide-by-2 and 14/15 divider are now XSPICE models (d_tff and a d_state machine),
whose events roll back with the time steps; Icarus keeps only the 125 MHz logic.

**Edges known only to a time step.** The adc_bridges that give the Icarus side its div and refd
edges report the first time point past the threshold, about 20 ps apart near the PFD's edges,
so the step trigger read errors of -18.8, -37.2 and -55.7 ps, never stayed within its 18 ps
window, and the run went to its 5 us limit without the phase step. A Verilog-A probe on each
of the two nodes now bounds the time step as the node nears the threshold, which lands a time
point within 1 ps past each rising crossing.

**DTC code changing as refd rose.** The accumulator registered the code on the div edge and
drove it to the DTC at once, about 100 ps after div, which in lock is while ref is high and, at
ff, while refd was still rising: the switched loads pulled the DTC node back through its
threshold and refd rose twice (558.61 and 558.84 ns). The code now reaches the DTC through a
register on the falling edge of ref (rtl/accum.sv), as the DTC needs.

**Pump charge misplaced by long time steps.** With the pump fixed, the settling run still sat
at -25 ps (tt), -26 ps (ss) and -18 ps (ff) and never stayed within 20 ps. Hand runs of PFD,
pump and bias into a held v1 showed why: with a 200 ps maximum step the net charge a cycle at
zero skew read -2.3 fC against +0.07 fC with a 5 ps step (12 ps of phase), and even a 50 ps step
scatters it by 1.3 fC from skew to skew. The converged transfer has no dead zone, 180-200 uA of
gain near zero and a zero crossing at -0.4, -0.3 and -3.8 ps (tt, ss, ff at 0.51 V). A
Verilog-A probe now bounds the step to 2 ps while up or dn is high and for about 0.2 ns after,
which brings the charge within 0.02 fC of the 5 ps result. The pfdcp bench keeps its 50 ps
step, so its static_offset_ps is good to only about 7 ps.

**div slower than refd at the PFD.** Even with the pump's charge right, the settling run sat at
-25 ps (tt), -26 (ss) and -18 (ff). div rose in 70 ps (20-80 %) from the first mmd cell's
output against refd's 40 ps from the DTC, and the PFD's flops see a slow edge late by the
difference in their input delay: in the PFD and pump deck alone, 7 fF more on div than on ref
moved the zero-charge skew, read at the 0.6 V crossings, by -6.6 ps. div now leaves the mmd
through two obuf cells, and the stand-in divider drives div through the same output buffer.

**Open: the settling run at ss.** With the div buffers the loop settles at tt (1085 ns) and ff
(1629 ns) and sits within a few ps of zero. At ss one of the five residue phases of F = 0.4
reads +20 to +35 ps where the others read near 0, so the error never stays within 20 ps for
1 us; a code-dependent DTC delay at ss is the suspect, not yet traced. At 2.75 us of the same
run the stand-in divider slipped one oscillator cycle (+281 ps), with its events in XSPICE, so
the slip is not the Icarus shim's; its cause is not found yet.

**Accumulator of the transistor cycles at its default gain.** The Icarus model of the ten cycles
was compiled before the DTC gain was fitted, so it ran at the reset gain (92.0 codes a period)
while the bench placed the reference for the fitted 86.7. It is now compiled after the fit.

**Settling run started 1.3 ns from its aim.** The bench placed the reference from a count of
the stand-in divider's states, which put the first compared div edge about 1.3 ns from where
the XSPICE machine put it (two ck2 periods later in a hand run with made-up delays), so the run
started with about 1 ns of phase error instead of 300 ps. The reason is in how the XSPICE
models start and was not traced further. The bench now runs the settling deck itself for 20 ns
with the PFD off, reads the div edges, and places the reference from them; the stand-in
oscillator and dividers do not see the reference before the PFD turns on, so the long run starts
the same way. The phase-step run and the ten cycles are placed the same way, from their own
decks.

**Lock point by Newton steps stalled.** With the bandgap-referenced oscillator, a warm tank
moves only about 0.4 of the tuning fit's slope when vctrl is stepped, because the varactor
feeds take back part of the step over some hundred ns. Newton steps along the fitted slope left
the tank +345 ppm (tt) and +290 ppm (ss) from the target after two of three steps, and the bench
would have stopped. The steps now use the slope between the last two warm runs (held within
0.25 to 1.5 times the fit). The stand-in's curve is shifted onto the last warm point, so the
stand-in runs need no 30 ppm landing; the ten cycles fit their own point on the top deck.
The stand-in has no such slow term, which the phase-step comparison with the model has to bear
in mind.

**Phase-step run voided by a 0.3 ps time reversal.** A hand run of the phase-step run failed on a
0.3 ps reversal of the Icarus shim inside the compared span. In the stand-in runs the Icarus side
drives only mod, the code pins and the stop flag, all read nanoseconds later, so the settling and
phase-step runs now judge a reversal by its size (10 ps at most), as the ten cycles already did.

**Settling run at ss, resolved.** Two changes reached the settling run together: the DTC plates
that reset while their bit is off, and a Verilog-A probe that bounds the time step to 10 ps from
the pad's rise to refd's (benches/standin/edgewatch.va). With both, the ss run of 2026-12-22
settled at 1038 ns, and after that each of the five residue phases averaged +7.0 to +12.3 ps
(before, one of them read +20 to +35 ps). The run did not separate the two causes. The stand-in
divider did not slip in that run or in its phase-step run; its cause was not found, and the
bench now has the Icarus side count the oscillator edges of each ck2 period and print any that is
not two, so a slip is located to the divide-by-2 or ruled out there.

**Phase-step baseline taken too early.** In the first phase-step run (ss, 40 locked cycles before
the step) the PFD's turn-on pulled the error from +12 ps to -28 ps and it was still climbing when
the step came; the loop's own offset at ss is about +8 ps. Each phase's pre-step error was
therefore 10 ps low, and the response after the step sat +10.5 ps from it for the rest of the
microsecond, a tenth of the step before any model is compared. The run now has 100 locked cycles
before the step (not yet rerun at ss).

**Ten cycles not still at tt.** In the tt run of 2026-12-22 the locked cycles before the step
climbed from +7 to +44 ps (same-phase drift 4.98 ps a cycle against the 1 ps row), while the top
deck's lock point was within 1 ppm. First read as the pump's nodes filling from idle; the ff run
of the same day (drift 7.6 ps a cycle) showed the cause instead. vctrl's mean, read over 4 ns
windows, sat 8 mV above its start level from the tank's start on (the varactors' channels lie on
vctrl and their gates swing with the tank, so the tank's start moves charge onto vctrl), while
the filter's big capacitor stayed at the start level. R1 then carried the difference into the big
capacitor with R1(C2 + C3), about 20 ns: vctrl's mean fell 25 mV over 30-60 ns, during the
locked cycles, and the frequency the top deck had matched at 10-20 ns went with it. Holding v1
and vctrl at the start level through a switch until 4 ns (a hand run at ff) made it worse:
vctrl's mean fell 26 mV as soon as the switch let go, since the hold had suppressed the ripple
that sets the mean. Fix: each lock-point run reads vctrl's mean over 4-10 ns, and the next run
starts v1 (and through R1 the big capacitor) at that mean, with vctrl at its start level; a lock
point is taken when the frequency is within 30 ppm and v1's start level within 2 mV of that mean.
(Starting the big capacitor's own node by .ic as well made the ff operating point fail; v1 alone
solved in 11 s.) Attempt 1, that change alone, at tt: 5.49 ps a cycle; vctrl's mean held 0.472 V
until two cycles after the PFD turned on and then fell 36 mV, and the stand-in phase-step run
showed the same 20 mV fall at tt, so the rest is the PFD's turn-on: the pump and its bias leave
idle over the first cycles. Attempt 2: 30 cycles after the turn-on are run and listed before the
ten judged locked cycles: 1.40 ps a cycle at tt (build/sim_loop_tt3); the error peaked at +60 ps
14 cycles after the turn-on and was still falling from +31.6 to +22.1 ps over the judged cycles.
At ff the lock-point runs first stopped 37 ppm from the target after four runs, since v1's start
level moves vctrl's mean as well (by about 0.44 of the gap); with five steps the fifth run was
16 ppm off with vctrl's mean 0.4 mV from v1. In the CI rehearsal of 507f132 the drift was 1.40,
0.54 and 1.53 ps a cycle at tt, ss and ff. Still missed at tt and ff; next are the pump's bias
nodes started at their running levels (read from the phase-step run), or about 50 turn-on cycles.

**Model agreement at ff.** With the stand-in slips gone, the phase-step run compared with the
model gave 13.65 % at tt (build/sim_loop_tt3), 10.59 % at ss and 22.6 % at ff (build/sim_loop_ff3)
against 20 %. At ff the transistors answer the 100 ps step more slowly over the first 10-20
cycles (five-cycle means -66.7 against -44.8 ps, -33.5 against -10.9 ps) and agree within 1 ps
from the 15th group on. The model takes the pump's charge as Icp times the pulse width; the
source-switched pump fills its switch and cascode nodes at the start of each pulse, which long
pulses at the start of the step show most. Not yet modelled; model_agreement stays pending.

## Model block measurements

**Noise analysis stopped as unconverged.** The pump and filter decks' `noise` ended with "Too many
iterations without convergence" right after an `op` that had converged. The noise input source had
no AC value, which ngspice reports this way. Each noise input source now carries `ac 1`.

**Pushing of -1059 MHz/V at tt.** The pushing run at 1.17 V started from a second DC operating
point of the oscillator's bias (vrep 0.68 V and vbp_vco 0.70 V against 0.99 and 0.63 V at 1.2 V) and
ran 64 MHz high for its whole 4.5 ns. Which point ngspice finds depends on what else is in the deck:
with the divider and the PFD on ck2 it found the second one, without them the first. The divider
moved to a deck of its own, and pushing is now read from three runs (30 mV below, at and above the
supply) whose two halves must agree, so a run from the other state is an error and not a figure.
The second operating point itself is not traced; whether a supply ramp can reach it is not known.

**Kick run that never started.** With the divider on ck2 the impulse run's operating point failed
in every stepping mode and ngspice fell back to a transient operating point, which ran 17 minutes.
A tank stand-in deck (the mmd bench's sine sources behind the tank's parallel resistance) then
failed the same way at ss, with or without the mmd, and a supply ramp from zero left div2 idle for
30 ns while its bias came up. div2's delay is now read from ck2 in the kick run itself, and the mmd
runs alone from a buffered clock with its supplies ramped from zero, where the operating point of
the TSPC cells is trivial.

**PFD deck stopped at a 3 ps skew.** A 2 ps step limit stopped the run at the two sources'
breakpoints 3 ps apart ("timestep too small"), and a 1 ps print step alone made 53 000 points and
265 s of CPU. The deck now runs with a 20 ps step; the sources' breakpoints still time each edge.

**Receiver noise read off its switching point.** The receiver's output sat at 0.15 V in the
operating point: only its first stage is self-biased at its switching point, and the second
stage's threshold lies below that level. The noise is now taken at the first stage's output with
its own slope, and the second stage's noise is left out.

**DTC cell bias point off the middle.** A 2 mV input sweep put the second cell's output at 0.86 V,
since the two inverters after the RC node give a gain of some hundreds. A 10 uV sweep around the
first crossing now places both cells within 30 mV of mid-supply.

**BBPD decisions that never flipped at ss.** The PFD deck's skews of -6 to +2 ps at the sources put
-3 to +5 ps at the PFD pins at ss, since the input buffers add 2-3 ps there, and the BBPD said late
at every one: its flip lies near -2.7 ps. The sources now step from -16 to +4 ps.

## Real-number model

**Oscillator stalled in femtosecond steps.** The first runs crawled at 0.4 us of simulated time a
second once the PFD ran. Verilator folds `$realtime * 1e-12` into whole time units, so every model
read the time in whole picoseconds and the oscillator, short of its next half cycle, kept solving
for a few femtoseconds that never arrived. The time now goes through a real variable first
(`rnm::now`), and a half cycle counts as reached within 1e-5 of a cycle, the size of one step of
the 1 fs event grid.

**Timer processes piling up.** With `fork ... join_any; disable fork` around the oscillator's wait,
Verilator 5.046 kept every killed process in a growing list, and each resume walked it (two
thirds of the CPU in a tree increment). The oscillator now starts a plain timer each solve and
lets a stale one expire silently (a generation count), so nothing is disabled. Both fixes together
bring a 30 us cold start to about 1 s.

**Accumulator never left reset.** Two-state flops start at zero, so a reset that starts low has no
falling edge and the asynchronous reset of the accumulator never ran: FRAC stayed zero, mod never
rose and the loop locked to 14 x 125 MHz. The testbenches now take reset high, low, then high.

**FRAC write lost.** The first write came two pclk cycles after reset release, while the register
block's own reset synchroniser still held it, so every cold start ran at the reset FRAC. The bench
now waits four pclk cycles and reads FRAC back before it enables the sequence.

**Phase-step start a period off.** The alignment move before the PFD turns on was wrapped into
0..8 ns, so a lag near a period moved the reference by almost a whole cycle and the PFD paired div
with the following refd (-8 ns). The move is now wrapped to half a period either side.

**Divider and PFD that did not follow the transistors.** mmd.sv held div high for four ck2
periods and pfd.sv was an ideal tristate PFD, while the transistor divider holds div high for
about one ck2 period (div.high_s 617 ps at tt) and each transistor PFD flop is a dynamic TSPC flop
whose input precharges its output stage: its output falls when its input falls although the flop
stays set, and rises again at the input's next rise. With div that short, an early div leaves dn
low by the time refd arrives, no reset fires, and up stays on for refd's whole high time. The
model bench now measures div's high time and, in two PFD cycles with a 0.6 ns input leading by
2 ns, whether each output holds (pfd.up_holds, pfd.dn_holds); the divider and PFD models follow
them. On the present PFD (both 0) the tt run (`signoff sim signoff/rudnel.toml model --corner tt`,
2026-12-25, schematic blocks) left 10 of its 18 cold starts unsettled: seven ended with vctrl at
1.28-1.37 V and the output 1.8-2.7 % high, three still left 10 ppm at 30.5 us. The same params
with both flags set to 1 settled all 18 within 11.44 us, and with both at 0 but div high for four
ck2 periods the three targets tried settled in 7.2-7.4 us (hand runs of model/runner.py on that
run's params.json). The PFD's flops now hold their state (PFD, filter and BBPD, above): the fit
reads both flags 1 at tt, ss and ff and the model follows them.

## Control logic

**Forced slip that did not slip.** The logic bench first forced a cycle slip by moving the mmd
model's count back by one division length. The count wraps modulo that length, so it reached zero
on the same ck2 edge as before and no div edge was lost. The bench now lengthens the running
division by 14 ck2 periods right after a div edge, which loses exactly one div edge.

**Control word expected in the div domain with the oscillator off.** The APB case checked that
FRAC had reached the accumulator before CTRL.EN was set. The word crosses into the div domain by
handshake, and div does not run while the oscillator is off, so the word waits there until the
oscillator starts. This is the intended behaviour, and the case now checks the ref-domain copy.

**DTC_RANGE left standing after CTRL.EN went low.** The flag lives in the div domain and was
cleared by CTRL.EN synchronised into div, but div stops with the oscillator as soon as EN goes
low, so whether the clear arrived depended on a race with the oscillator's stop. In the logic bench's
dtc_range case (model, design values) STATUS still read DTC_RANGE with EN low. The flag is now
cleared from EN until the first lock, which always spans the band search while div runs, and
STATUS hides it while EN is low.

**Logic short of setup at the slow corner.** The first routed logic missed by 0.84 ns in the lock
detector (Gray decode and difference in the half cycle after the falling ref edge), 0.29 ns in the
accumulator (residue to code through the multiply in one div cycle) and 0.04 ns in LMS (late to
the next gain in 4 ns). Fixes: the second Gray stage on the rising edge, the multiply's partial
products registered one division ahead, and both outcomes of late formed ahead and selected. The
runs and figures are in doc/flow.md.

## Oscillator bias start-up and crossings

**Oscillator bandgap resting in a false state.** Started from its enable rather than from an
operating point, the bandgap that feeds vbp_vco settled at -40 C with its diodes nearly off:
vbe_a 0.70 V instead of 0.87 V at ss, 1.14 V, and the same at ff, 1.26 V and at tt, 1.14 V. The
oscillator then ran 41 MHz high at ss, -40 C, with vrep at 0.83 V instead of 1.08 V. At 125 C
it did reach the right state, but only after 1-3 us. The cause is the amplifier's own offset:
at equal inputs it lets vbp_vco rise, and while the diodes carry almost nothing the only pull the
other way is the start-up device, which had already let go at about a tenth of the running
current. The output-side input transistor is now 25 % wider, so that at equal inputs the loop
climbs, and the start-up's sense device is twice as long, so it holds on longer. The offset adds
a current that does not vary with temperature, about 14 %, so R0 and R2 are both 14 % longer.
Hand-run starts of the bias cell (enable at 1 ns, 4 pF on vbp_vco through 16 k) now end in the
running state at tt, ss, ff and the four crossings, at 1.11-1.32 V, within 1.5 mV of it after
1 us, and the current is within 2.3 % of its earlier value at every corner. A wider amplifier tail
(6 or 8 um) gave a faster start but latched the loop at its high-current end (vbp_vco near
0.2 V) at ss, -40 C, 1.11 V, and a start-up sense of 3 um length stayed partly on at ff, -40 C.
The sign-off benches had not seen any of this, because every bench takes its operating point
with the enable already high.

**Pushing at ss, -40 C read from the tank's start.** The 110 MHz/V at that crossing was not the
tail's headroom alone. A hand-run 150 ns transient from the running state read 28 MHz/V settled
(3.46714 GHz at 1.11 V, 3.46797 GHz at 1.14 V), 20 MHz/V after 10 ns and 290 MHz/V after 4 ns:
at 1.11 V the tail has 0.17 V across it and its current is 4 % lower than at 1.14 V, so the tank
takes longer to reach its amplitude, and the bench read the first 4.5 ns. Each pushing level now
runs 20 ns from band 7's running state and keeps the last 2.5 ns. The crossing now reads
23.1 MHz/V (`make crossings CROSSING_BENCHES=vco`, schematic); the tail was not changed.

**Slow bias loop under a supply step.** The new start run of the vco bench also steps the supply
30 mV down and then 60 mV up, 10 ns ramps, and reads each level over its last 20 ns, 100 ns
after the step. That reads 64.8/58.7/78.3 MHz/V at tt/ss/ff (vco bench, schematic) against
5.6/4.4/15.5 MHz/V for the pushing row's levels, each started from its own operating point. A hand-run step at tt shows why: the tail's gate follows vdda
through CF only to within 1.7 mV (the tail's gate-drain capacitance sees a tail node that moves
by 4.5 mV), the tail current drops 2.5 % at once, the tank runs 1.4 MHz faster, and the bandgap
loop takes about 200 ns to take the error back. For a 1 MHz ripple on the supply that step
response is the figure that counts, so it is printed as vco.pushing_step_mhz_per_v for the
supply jitter estimate and listed as vco_pushing_step. Candidates: a larger CF, so the tail
gate follows vdda more closely, and a faster bandgap loop (its amplifier runs on about 5 uA).

**Kvco flatness (still open).** No new attempt was made in this pass; the three recorded above
stand. With the bandgap change the vco bench reads 17.2/15.0/19.1 % at tt/ss/ff (schematic),
against the specification's 10 %.

**Pushing at ff, -40 C with wcs passives (open).** That crossing reads 72.2 MHz/V: the core
current rises 3 % from 1.26 to 1.29 V and the tank runs 6.4 MHz slower. The bandgap's start-up
sense coming partly on at a cold, high supply is the suspect; it is not traced yet.

## Closing the corners

**Loop bench stopped at every corner after the oscillator repair.** The CI run of the oscillator
repair failed lock_count and lock_correct at tt, ss and ff: the lock-point search ended 90-205 ppm
from the target after three steps, because the new bias's slow nodes kept moving through the warm
runs. The steps now take the slope between the last two warm runs (see the loop bench's note on
Newton steps above), and the CI rehearsal of 2026-12-22 reached the settling and ten-cycle runs at
tt and ss.

**Chain deck's operating point at ff.** In the same rehearsal the loop bench stopped at ff in its
chain run (oscillator, dividers and accumulator on transistors): with the oscillator's slow nodes
held at their warm values by .ic, gmin and source stepping failed and the transient operating
point ended in "timestep too small" at a varactor node. Hand runs of that deck showed that it
runs when only the tank is kicked and ngspice solves the slow nodes itself, which changes the
delays and amplitude read from it very little. The bench now retries a chain deck that way and
keeps to it for later runs of the same deck.

**Phase-step run stopped by its slip watch.** In the rehearsal the phase-step run at tt and ss
ended when the divide-by-2 watch saw a ck2 period with one oscillator edge (1275.95 ns at tt,
368.14 ns at ss), so no model comparison was printed. Traced on 2026-12-22 by rerunning the tt
phase-step deck with the stand-in oscillator's outputs and the XSPICE events written out: the
stand-in oscillator bounds each time step to land 0.1 ps past its next zero crossing, so its
samples read about ±1.7 mV, and the bridge that digitises them switches at -0.5 mV. At
1275.527 ns one falling crossing was sampled at -0.5 mV (the step landed 0.03 ps past it, since
vctrl moved within the step), the bridge missed that edge and the next rising one, and the
divide-by-2 lost an oscillator period: the analog div edges moved +277 ps in one cycle (the
oscillator runs at 3.6 GHz). At ff the watch printed a ck2 period of four edges at 938 ns with no
jump in the analog edges there. The first fix, landing 1 ps past each crossing (18 mV), cleared
the tt case but not ff: a rerun of the ff deck with the outputs written showed the ff loss at
1008.863 ns, where a step ended 0.96 ps short of its bound (a breakpoint of another source) and
sampled -0.4 mV just past a falling crossing, again read high by the -0.5 mV bridge; the next
sample lay past the following rising crossing, so the edge pair was lost. Fix: the bridge now
switches 1 uV below zero, so any sample past a falling crossing reads low, and a sample before a
crossing is followed by one that lands 1 ps past it; the chain delays subtract the 1 ps lead. A
rerun of the same ff deck to 1.01 us with both changes showed no lost edge and no jump. The
phase-step run now judges a slip from the analog div edges (a cycle-to-cycle change over 250 ps,
which a lost oscillator period of 278 ps exceeds and the 100 ps step does not) and prints the
watch's lines beside them.

**Top deck's operating point at ff.** With the chain decks started from the tank alone, the
first deck of the ten cycles (every block on transistors) still failed its operating point at ff
after 452 s (gmin and source stepping failed, "timestep too small" at a varactor coupling node).
A 10 Gohm shunt on every node (`.option rshunt=1e10`, 50 pA at 0.5 V) let dynamic gmin stepping
finish in a hand run of that deck; the decks started from the tank alone now carry it. The CI
rehearsal of 507f132 (2026-12-22) ran the whole loop bench at ff with it: settled at 790 ns, no
miscounted division, 0.587 of the step left after ten cycles, late captured 2.48 ns early.

## Layout

**bias: an ideal capacitor in the schematic.** LVS refused bias while xschem/bias.sch held CWb,
the 10 fF load estimate of the line from vbp_vco to the oscillator ("the schematic holds ideal
elements, which can't be drawn"). That line runs between blocks, not inside the cell, so the
estimate moved to the top's between-block wire loads (cwvbp in spice/rudnel.spice) and to the
benches that join the bias to the oscillator themselves; inside the cell, extraction gives the
wiring.

**bias: n-well ring cut short in the shared row.** In the row that holds the small PMOS and NMOS
side by side, the n-well ring's right edge was first placed 3.6 um short of the last PMOS stripe:
the script summed the PMOS fingers and gaps without the 2.2 um extra space after the last one,
then subtracted that space and one more gap. The ring and the substrate ring cut through the last
PMOS devices: KLayout gave NW.c, NW.f, Gat.a4, Gat.c, Cnt.j, pSD.i1, TGO.b and others, and LVS
found vbp_vco shorted to vdda and vssa through the substrate. Fix: the last stripe's x is the sum
of fingers and gaps less one gap.

**Layout procedures: gate bar 0.095 um off.** The first test cell drawn with layout/lib.tcl failed
M1.a and M1.b at every gate: the bar that runs on from the generator's gate contacts to the gate
stub was drawn 0.125 um below the diffusion, where the generator puts the bar's centre 0.22 um
below it, so the two metal1 pieces left a 0.095 um notch. Fix: the bar's centre taken from the
generator's own geometry (read from a scratch run's .mag), 0.22 um below the diffusion.

**Layout procedures: tap contacts with no diffusion round them.** The rings were first painted as
0.5 um of contact type alone; KLayout gave Cnt.c (Activ round Cont 0.07 um) and Cnt.g2 (pSD round
Cont 0.09 um) along every ring. Fix: a 0.6 um tap diffusion with a 0.3 um contact strip along its
middle.

**Layout procedures: TopVia1 enclosure.** The top-plate tap of a cap_cmim had TopMetal1 0.2 um
round its TopVia1 area; KLayout gave TV1.d (0.42 um). Fix: TopMetal1 1.6 um round the via field
and 3.2 um high (TM1.a asks for 1.64 um).

**Layout procedures: rppd not a device.** LVS found no resistor: Magic writes rppd without
EXTBlock (111/0). Fix: layout/gds_post.py puts EXTBlock over each rppd cell's pSD, as the kit's
own PCell does, in every GDS that make layout writes (tests/test_gds_post.py).

**cp: vdda shorted to vssa through a metal4 run.** With the eight MIM plates moved above the rows
in two rows 28 um apart and each column 1.5 um higher than the last, the metal4 run from the
fourth plate's top tap (vdda) crossed the via4 pad of the bottom plate of the plate above the
first one (vssa): the pads touched. Found by signoff's LVS ("the ports vdda and vssa are shorted").
Fix: the plate rows 32 um apart, so every run from the lower row passes under the upper row's
plates clear of their pads.

**cp: switch drivers' inputs loaded by long tracks.** In the first drawing every net ran on
metal2 to a spine in a channel at the cell's left and back, so up, upb, dn and dnb carried 46-55
fF of wiring each (extracted) against about 15 fF of driver gates, and the switch gates 70-90 fF.
On that netlist the pfdcp bench's locked runs saw up reach only 0.63 V and dn 0.71 V in the
PFD's reset pulses at tt, below the bench's half-supply test, so ref_spur had no value at tt, ss
and ff. Fix: each signal's spine stands at the mean x of its connections (rl::local_spines);
the pump's wiring fell from 1783 to 1410 fF, up/upb/dn/dnb to 10-17 fF, and the same bench met
ref_spur at tt (-81.9 dBc, with the bias still on its schematic).

**cp: the PFD's pulse margin spent in the switch gates' wiring.** With the first floor plan (nmos
switch row at the bottom of the cell, pmos switch row at the top, the mirrors between), each
switch gate net ran the pump's height: 29-37 fF of wiring on upbgate, dngate, dnbgate and upgate.
The pfd bench, on the extracted pump and bias, read pfd_pulse_margin 2.7 ps at tt against 20 (50.2
ps on the schematic). Fix: the two switch rows meet in the middle of the cell, each beside the
bottom devices whose sources it switches, with the drivers at their left ends; the gates' wiring
fell to 18-24 fF, and the margin read 41.2, 46.7 and 37.1 ps at tt, ss and ff (signoff sim pfd,
extracted pump and bias, 2026-12-23).

Pump bench, extracted pump and bias against the schematics, 20 mismatch samples at each corner
(`signoff sim signoff/rudnel.toml cp --corner C`, with and without `--schematic`, on the drawn
cells of 2026-12-23; worst |Iup - Idn| / mean over 0.35-0.85 V, and the spread of the 20 samples'
Icp at 0.6 V):

| corner | mismatch, extracted | mismatch, schematic | Icp, extracted | Icp, schematic |
|---|---|---|---|---|
| tt | 0.92-1.86 % | 0.94-2.28 % | 200.3-204.9 uA | 196.2-204.8 uA |
| ss | 1.53-2.28 % | 1.50-2.76 % | 172.0-175.2 uA | 168.8-175.0 uA |
| ff | 0.84-2.06 % | 0.80-2.42 % | 235.2-241.8 uA | 230.0-241.4 uA |

The extracted netlists hold the same devices under other names, so the 20 samples draw other
mismatch values than the schematic's; the two columns compare spreads, not sample by sample. The
figures did not move by more than the sample spread after extraction. The row itself
(cp_mismatch_drawn in signoff/cp.toml, its own seeds) read 1.97, 2.39 and 2.24 % at tt, ss and ff
in `signoff run signoff/cp.toml` of the same cells.

**fault_pump no longer caught once the pump was drawn.** The CI run of 3010e7a (2026-12-23) failed
its faults check: fault_pump doubled MNBref in xschem/cp.sch alone, and every bench now simulates
the pump from its layout, so the patched schematic was never simulated and the bandwidth row
stayed met. Fix: the patch sizes MNBref at twice its width in the schematic and in layout/cp.tcl
alike (LVS still matches), and its build remakes the pump's GDS as well as the netlists.

## Pump gain in pulses, model agreement and lock drift

**The model took the pump's DC current; the pump delivers less in a pulse.** The loop bench's
phase-step comparison read 20.21 % at tt and 27.25 % at ff against 20 (CI of 3010e7a): the
transistors answered the 100 ps step more slowly over the first 10-20 cycles. The pump was then
driven by the PFD at stepped phase offsets (benches/model_cp_pulse.sp, extracted pump and bias)
and its charge per reference cycle read against the offset. At tt the charge a lone switch
delivers per picosecond of lead is 0.88-0.90 of its DC current over the first 25 ps and 0.67-0.71
beyond 100 ps; at ff 0.70-0.72 and 0.58-0.60; at ss 1.14 and 0.75. The switched source nodes fill
at each turn-on and empty into the output for about 2 ns after the switch opens, so part of each
pulse's charge arrives late and the rate depends on the pulse width. Attempt 1 on the model:
model/cp.sv takes that rate against the lone time (cp.pulse_s, cp.pulse_up, cp.pulse_dn), and the
s-domain loop takes the first span's rate as Icp. The model side of the tt phase step, rerun by
hand on that run's transistor records with the tt rates, read 8.72 % (20.21 with the DC current);
the loop bench at ff on 3333c20 (70 turn-on cycles, R1 13 kohm) read 10.69 % at ff. Not yet run
at ss with this model, nor at any corner after the R1 change below.

**Pulse fit read the pump's turn-on as its zero offset.** The first pulse deck started at the
zero offset straight from the operating point, and the pump leaves idle over about six cycles, so
the zero group read -1.21 fC instead of about +1.8 fC and the first down-span rate at tt came out
0.28 of the DC current. Eight unread cycles in step now lead the offset groups.

**Model stopped on a missed time slot.** The first model/cp.sv took the start of each lone phase
from the `always` block that sets it; when the waiting process ran first in the same time step it
read the previous phase's start, asked for a negative delay, and Verilator stopped the cold-start
run ("process that should've been resumed at an earlier simulation time"). The process now takes
the start time itself and skips a delay that is already past.

**Phase margin at ss with the pulsed gain.** With the pulse rates in the model the phase margin
at ss read 49.9 deg (`signoff sim signoff/rudnel.toml model --corner ss` on 8ea2d2c, R1 13 kohm): the gain there is 1.14 of the
DC current and the crossover moved above the phase peak. R1 went from 13 to 11.6 kohm; the model
bench then read 52.4 deg and 2.26 MHz at ss, 56.0 deg and 1.79 MHz at tt, 55.7 deg and 1.57 MHz
at ff, and cold start 17.1, 11.4 and 16.0 us (signoff sim model at each corner on b7a2790, 2026-12-23).

**Lock drift, attempt 3.** 70 cycles after the PFD's turn-on before the ten judged ones
(the loop bench at ff on 3333c20, R1 13 kohm; `make loop TURN_ON=70` repeats it): 0.34 ps a cycle at ff against 1, so the
turn-on transient does fade within reach of the row. The lock run then took 4335 s of CPU at ff
against about 2000 s with 30 cycles, which the CI's 120 minutes cannot hold at three corners, so
CI keeps 30 cycles and the row stays pending at tt and ff. The tt run of the same attempt was
stopped unfinished when the session's time ran out.

## CI time

**CI of a71bd9b ran out of its 120 minutes.** It was stopped while `signoff run` was still going,
so it printed no figures. A CI rehearsal of 45e8da5 on 2026-12-23 was watched with a `ps` snapshot
each minute (and stopped after 25 minutes), and it showed three causes:
- signoff starts the runs in the order of the locked rows. Each command bench counts as one core,
  and the three loop benches come after some 75 other runs. With `-j 8` the 20 pump-mismatch samples
  went through at once, but then the three oscillator runs and the three pump-ripple runs held six
  of the eight slots for 20 minutes. The loop benches, the longest work, started 20-24 minutes in.
- The [[fault]] entries run after every other check, with 8 // 3 = 2 cores each. So the pump fault
  runs the model bench at its three corners in two rounds, about 8 minutes each, at the end.
- Since 3010e7a, the work has grown: the pump's pulse fit (530-775 s of CPU in each of the three
  loop and six model runs), the flow bench, and the flow run again inside the loop bench at tt for
  the logic's power.

Fixes:
- `make signoff` runs each configuration with `-j 12` (SIGNOFF_JOBS; 16 since 6da0a22, when the loop benches were seen to wait 5 minutes for the DTC runs). The loop benches start as soon
  as the three short DTC runs end, and each fault run gets 4 cores, so the pump fault's three model
  corners run side by side.
- The bench time-outs in signoff/rudnel.toml were raised for a machine running 18 one-thread
  processes on 8 cores. They are time-outs of a run, not limits of a row.
- The loop bench's stand-in lock point now comes from one warm run of the tank. Secant steps run
  only if that run lands more than 1000 ppm off. The tank's frequency wanders 50-90 ppm from span
  to span, so the three extra 100 ns runs (about 390 s of CPU at ff, all on the loop's critical
  path) never met their 30 ppm aim anyway.
- The pulse fit reads one cycle of three at each offset, not two of four: 29 cycles instead of 36.
  A group's third cycle read within 0.2 % of its fourth at tt.

**Model bench stopped by the clock under load.** The rehearsal of 34ab266, run with `-j 12`, was
stopped after 47 minutes, because the model bench had already failed at every corner:
`measure: cp_pulse: ngspice ran over 20 minutes`. About 20 one-thread processes shared the 8 cores,
so each run got about 37 % of a core, and the pulse run (530-775 s of CPU) passed the 20 minutes
on the clock that model/measure.py allowed each run. The loop bench's runs had clock bounds of
the same kind (10-110 minutes). The loop, model and block runs are now bounded by their own CPU
time, read from /proc. The clock guards that remain (the model's builds and runs, the loop's flow
call, signoff's bench time-outs) were raised to about three times the loaded times seen.

The rehearsal that followed is in doc/loop_cost.md.

**The CI rehearsal of c13c10c ran about 135 minutes.** The clock bounds were gone, and the model
bench passed at every corner. But the loop bench at tt ended about 122 minutes into the run, and
the faults then took 12 more. The loop's chain at tt is about 5,300 CPU seconds: 1,324 s of fits,
then about 800 s for the top-deck lock point, then about 3,400 s for the ten cycles (412 ns of the
all-transistor deck, 30 of its 50 cycles being turn-on). That is 88 minutes on a core of its own,
and the whole run is about 50,000 CPU seconds, or 104 minutes of the 8 cores. Priorities
(6da0a22) cannot make room for that under 120 minutes with a margin; the chain itself must be
cut (doc/loop_cost.md). Cut in 98d75e9 and 7991620 (the next entry): the CI rehearsal
of 7991620 took 96 minutes.

**The rehearsal of 98d75e9 starved the short benches.** 98d75e9 cut the loop's work: the
settling run takes the phase step itself once it has held (one stand-in run of about 3 us instead
of a 2 us settle and a separate 1.85 us step run with 100 turn-on cycles), the top-deck lock point
starts as soon as the stand-in's lock point is known, the flow runs once for the flow bench and the
loop's power (flow/shared.sh), and signoff runs at nice 5 with the loop bench moved back to 0
(as root). A CI rehearsal of 98d75e9 (2026-12-23, with a loop bench at tt of the same change
running beside it for its first 55 minutes) was stopped after 55 minutes: the three mmd runs had
been stopped by signoff's default bench time-out about 19 minutes after they started, having had
about a fifth of a core (200 of their 600 s of CPU), so mmd_count would have failed. The loop's
chain runs had about 0.6 of a core each (load 28 on 8 cores), so the settling runs, 0.8 us into
their 3 us at 55 minutes, would have ended near 115 minutes. Fixes: every bench now has its own
time-out for a machine where the loop's six chain runs come first (signoff/rudnel.toml and
signoff/cp.toml), signoff runs at nice 10 so that those six runs have nearly a core each, and the
top-deck lock point takes v1's start offset at the fixed point of the kick's line once two runs
give it (filter_offset), which should save one or two of its four or five 150 s runs. In the CI
rehearsal of 7991620 it took three runs at tt and ss and four at ff (four, four and five before),
the chain runs had nearly a core each, and the whole took 96 minutes (doc/loop_cost.md).

**Phase step timed by the Icarus side.** In the CI rehearsal of 7991620 (96 minutes, faults
caught, 32 of 35 spec items met) the settling run at ss stopped with no figure: "the Verilog side
ran 41.9 ps ahead at 1730.75 ns", the moment of its phase step. The logic raised the step output
2 ns after a falling edge of ref with a delay of its own, in the quiet part of the cycle where
ngspice takes steps of up to 200 ps; ngspice rejected the time point that carried the event and
went back under the Icarus side (the bench allows 10 ps; the logic's other outputs change at div
and ref edges, where the pump's and the edges' probes hold the step to 5-10 ps, and reverse by
1 ps at most). At tt and ff no time point was rejected there. A first fix, the step at the fourth
ck2 edge after the falling ref edge (an input's event, but still in the quiet part), was tried on
a shortened settling run at ss (the rehearsal's own deck, the hold cut to 60 ns and 20 cycles
after the step): ngspice went back 50.2 ps at the step. Fix: the step now changes at the next
rising edge of refd, where the steps are picoseconds long. At that moment the plain pulse is high
and the stepped one (100 ps later) is at 1.05 V or more, so the pad dips by at most 0.15 V on its
high level once. The same shortened run at ss with this fix (2026-12-24, ngspice by hand on the
rehearsal's deck with the rebuilt Icarus side): six reversals, the largest 0.84 ps; the step came
at 742.23 ns, 0.06 ps from a refd edge, and the error went from +11.4 ps to -84.8 ps at the next
cycle, where step_index (now: the cycle after the refd edge nearest the logic's step) puts it.
The whole CI was not run again with this fix.

**Settle lost with its step.** In that rehearsal the reversal at the step also took settle_ns at
ss with it, though the settle (before the step) was measured: the merged run raised one error for
both. Fix: judge_step holds the step's own checks (the step where the logic says, reversals from
half a period before it on, divider slips from the settle on); a failure there is printed and
leaves model_dev_pct out, while the settle stands with the reversals before the step judged
alone. Read by hand against the rehearsal's ss run (its old step timing): settle 598 ns, the step
refused as 3.2 ns from any refd edge.

**A longer time step on the top deck, tried and dropped.** A 10 ps maximum step on the
all-transistor deck (5 ps now) cut a 20 ns lock-point run from 165 to 118 s of CPU at tt, but the
tank came out 3100 ppm slower (trapezoidal integration at 28 points a period), which would move
the lock point by some 60 mV of vctrl from where the 5 ps fits put it. The deck keeps 5 ps.

**fault_pump not caught in the rehearsal of c13c10c.** The planted fault doubles the pump's
reference leg, so the pump runs at half its current. At tt and ff, the pump's pulse fit then read
first-span charge rates of 1.90 (up) and -0.36 (down) of the DC current at tt, and 1.58 and -0.42
at ff. The fit's plausibility window is 0.2-2.0, so the model bench stopped without a figure. At ss
the model bench ran and gave bandwidth 1.18 MHz, which fails the row. signoff counts a fault as
caught only when its row gives values and fails; a bench that stops does not count. The rates at
the other spans (0.55-0.69) look sane. At half current, the net charge at zero offset moves
against both first spans: the mean of the two first-span rates, 0.77 at tt, is near the good
pump's 0.88. Fix: the planted slip is now the reference leg at 1.5 times its width (56.25u in 6
fingers), so the pump runs at two thirds of its current. Its patched schematic and layout pass
LVS (`signoff run signoff/cp.toml --only lvs` on a patched copy). `signoff sim
signoff/rudnel.toml model` on that copy at each corner gave bandwidth 1.247 MHz at tt and 1.097
at ff (both fail the row) and 1.520 at ss, with first-span rates of 0.97/0.72 (tt), 0.80/0.53
(ff) and 1.11/1.09 (ss), all inside the window. The fault check itself has not run in a full
sign-off run with this patch. Still open: the pulse fit cannot take a pump at half its current,
which a lower icp code would also give. Taking the first span from the ±25 ps charges together
would let the zero-offset charge drop out; that changes the model for the good pump too.

## Logic flow shared between benches

**The flow ran once for two benches.** flow/shared.sh ran the logic's flow into
build/flow_shared/KEY, KEY a hash of the flow's sources, behind a lock, and linked that folder into
the run folders of both the flow bench and the loop bench's power figure; the second bench found
the route done. That is a result shared between benches and a cache keyed by the sources, which
the sign-off does not allow: each bench measures what it needs at its corner. It also took the
logic's power from the routed netlist, where the power row's text names the synthesised one.
Fix: the flow bench runs flow/flow.sh in its own run folder, as `make flow` does, and the loop bench
runs flow/synthesis_power.py, which runs the flow's synthesis alone (about 18 s of CPU, against
585 s for a route) and measures that netlist with the same activity. The synthesised figure is
6.653 mW, 4.13 mW below the routed netlist's 10.78 mW, almost all of it the clock tree
(doc/flow.md, Power).

**CPU figures that were elapsed time.** The deck benches' cpu_s and the model's "s of ngspice CPU"
were ngspice's "Total elapsed time" from `rusage`. The ngspice installed here prints no CPU time
there (it reads the clock), so on a loaded machine every figure grew with the load: the model
bench's block runs read 13,491-13,707 "CPU" seconds a corner. A run of one deck with a busy loop
beside it on the same core read 7.2 s elapsed against 3.6 s of CPU by `/usr/bin/time`. Fix: the
model's block runs read each ngspice's CPU from its own wait4; a deck bench's post script, which
has only the log, prints cpu_s where the log gives CPU time and otherwise elapsed_s, named as
such; bench_times keeps the two apart, and .ci/run prints its own CPU, children included.

## Operating point of the transistor decks

**Floating rppd bodies in the extracted pump and bias.** `python3 benches/floating_nodes.py
build/extracted/cp.spice build/extracted/bias.spice` (2026-12-24, cells as drawn at 0c5fc0a) lists
43 nodes with no DC path: 2 in cp and 41 in bias. There is one for every rppd bar, the two dummy
bars included. Each is a bar's body. Magic makes the body of an rsubcircuit device a node of its own
(its lower-left corner names it, for example net_31_2_5_785), and gives it the body's area and
fringe capacitance: 3.8 fF to vssa for a 25 um bar, and up to 0.25 fF to each neighbouring body. It
then writes the device without that node. signoff ties each such node to ground by 1e15 ohm, which
lies below ngspice's gmin (1e-12 S) and pivot tolerance (1e-13 S). The drawing itself has no
floating piece: the check finds nothing else in either cell, and nothing in the schematic netlists
of the other blocks or the top (spice/*.spice). Magic's own tracker has the same case
(RTimothyEdwards/magic issues 250 and 559; `ext2spice resistor tee on` moves the capacitance to the
bar). The layout therefore gives nothing to mend: tying a body would short its resistor, and a label
joining it to an end would hide the node, not connect it. The fix belongs in the extraction, which
signoff makes: share each body's capacitance between its bar's ends. A copy of the two netlists in
build/ did that (half of each body's capacitance to each end), and floating_nodes then found no
node.

Effect: a singular-matrix warning at the first factorisation of an operating point. ngspice names a
node of the bias's resistor strings where its elimination stopped, not the body. The ff tank deck of
the lock point (loop_tank.sp, FRAC 26214, cut to 20 ps) printed "singular matrix: check node
xbias.net_31_2_5_355" as extracted and nothing with the bodies split; both converged by dynamic gmin
stepping. No schematic or layout file was changed.

**Source stepping comes from the mmd, not the bias.** The chain deck and the top deck found their
operating point only by source stepping in every case run below. This held with the bodies split as
well. The decks came from the bench's own fit functions through a driver under build/ (2026-12-24,
one ngspice thread, two runs at a time) and were cut to 20 ps of transient. The entries give how
each operating point was found and the run's CPU seconds:

| corner, FRAC | as extracted: chain, top | bodies split: chain, top | as extracted with rshunt=1e10: chain, top |
|---|---|---|---|
| tt 26214 | source 17, source 34 | source 18, source 36 | dynamic gmin 9, source 26 |
| ss 26214 | source 22, source 55 | source 17, source 32 | source 15, source 26 |
| ss 2621 | source 26, source 42 | source 19, source 43 | source 21, source 29 |
| ss 49807 | source 16, source 44 | source 18, source 34 | source 26, source 29 |
| ff 26214 | source 26, source 55 | source 26, source 44 | source 14, source 28 |
| ff 2621 | source 17, source 57 | source 26, failed 61 | dynamic gmin 10, dynamic gmin 19 |
| ff 49807 | source 16, source 46 | source 25, source 48 | dynamic gmin 10, dynamic gmin 19 |

"source" means that dynamic and true gmin stepping failed and source stepping converged. "failed"
means that source stepping and the transient operating point failed too ("timestep too small"), as
in the review's run near the low end at ff. None of these operating points printed a singular-matrix
warning. Op-only decks cut down from the tt chain deck located the cause (bodies split, vctrl from a
stiff source, no .ic, no XSPICE parts). The bias alone, the bias with oscillator, filter and coil,
that with div2 and obuf added, and that with fcnt added all converge by dynamic gmin stepping.
Adding the mmd makes both gmin methods fail, and the mmd alone, with ck2 held low or high, fails
them as well. Its three 2/3 cells are TSPC. With the clock static, each third-stage node (xa, xb,
xm) has its pull-up and its pull-down both off, so it rests on leakage alone (0.67 to 0.91 V at tt,
clock low). A 10 Gohm shunt on every node lets the mmd alone and the cut-down chain deck converge by
dynamic gmin stepping (ngspice's analysis time 4.4 s against 25 s), but the filled decks still need
source stepping at most corners (table). Open: neither the mmd nor the decks were changed. A start
state for the mmd's stored nodes in the decks (.nodeset) or a keeper on them (as fcnt has, R2-2)
could remove the cause; neither was tried. The rppd bodies need the extraction's fix above.

## Settling run's stand-in and its cost

**Stand-in landing every oscillator crossing.** The settling run's oscillator stand-in bounded its
step to land just past each of its 57.6 zero crossings a reference cycle, for the bridge into the
XSPICE divide-by-2, and the run cost 1050-1355 CPU s a simulated microsecond at tt. The stand-in
now runs at ck2's rate with div2 folded in and lands only the ck2 edge that ends a division, which
the state machine marks with a second output (doc/loop_cost.md). The run takes 0.82 of the CPU it
took, with 393 accepted points a cycle against 443; the probes on the pump and on the reference
path keep most of the rest, and coarser settings of them moved the DTC's delays by 2 ps and the
pump's charge by 0.12-0.28 fC, so they stay. The run does not come down to half its cost
(650 s a microsecond).

**Stand-in dividers started a ck2 period and more late.** With the d_tff divide-by-2, the first
div edge after the pre-roll came 996 ps after the state machine's count (tt, 2026-12-24), which
the bench had placed around with a start run. With the d_tff gone it comes 2 ps from the count, and
the settling run now stops if the two are more than 50 ps apart. The old deck also took the
bridge's 1 ps off the ck2 to div delay as well as off the oscillator to ck2 one, so div came 1 ps
early; the delay is now computed once (`standin_delay`), for the deck and the count alike.

**Time-point totals that do not add up.** The first check of ngspice's rusage totals required the
attempted points to equal the accepted and rejected ones; under XSPICE ngspice also takes back
points for event breakpoints (165,841 tried, 148,765 accepted, 16,489 rejected), and the check
stopped a finished run. It now requires only that no more are accepted and rejected than tried.

**The reference's corners rounded at 1 us.** `loop_run.pwl` wrote PWL times with six
significant digits, so from 1 us on the reference's corners fall on a 10 ps grid and every stand-in
run takes a reference step of up to 5 ps there (-3.05 ps and +2.68 ps in the two tt runs of
2026-12-24, which put 6.4 ps between them at 1.0-1.1 us). Writing the times to 0.1 fs removed it in
a rerun of both. Fix: `pwl` writes times with twelve digits (a hundredth of a femtosecond at 5 us),
with a test.

## Ten cycles started in lock

**A phase-step run from the handed state, tried and dropped.** The hold run's state (pump, bias
and DTC at the quiet part of a cycle, after 35 cycles in lock) was tried as the start of the 100 ps
phase step's own stand-in run, beside a settling run that ends at its hold. At tt (2026-12-24, fits
of one pickled run, old stand-in) the restarted loop read -2.8 ps at its first cycle, -13 to -19 ps
over the next ten and came back into a still pattern only after some 25 cycles, and its same-phase
drift stayed near -0.03 ps a cycle for 60 cycles more: the filter starts at the stand-in's lock point
while the hold run's was still recovering from the PFD's turn-on. The logic stepped after 88
compared cycles, and the run took 2081 CPU s for 1.78 us. Against the settling run's own step after
its hold, that is some 0.75 us of stand-in more a corner. The step stays in the settling run; the
hold run only hands its state to the ten cycles.

**Extraction of two runs at once.** `make loop FRAC=...` extracted the drawn cells on every call,
and two calls started together failed with signoff's "another run is using
build/signoff/cp.extract.cp". The extracted netlists are now a file target of the Makefile, made
once from the GDS.

**KLU on the top deck failed at ss.** The top deck ran on KLU with a 10 Gohm shunt on every node,
adopted from 20 ns trials at tt (doc/loop_cost.md, 0.72 of the sparse solver's CPU). In
`signoff sim signoff/rudnel.toml loop --corner ss` on 2d90ec7 (2026-12-24) the first lock-point
run's operating point failed outright: a singular matrix at an rppd's inner node of the bias
(n.xtop.xbias.x27.nr1#i1), then gmin and source stepping failed, and its partner run spent its CPU in
the transient operating point; the ten cycles at ss could not start. The CI run of the last
submission (failed, 6171 s) read 3839 CPU s for the loop at ss against 5451 and 5839 at tt and ff. The same deck cut to 20 ps
and run on the sparse solver with the shunt found its operating point by source stepping in 39 s.
Fix: the top deck runs on the sparse solver, with the shunt; KLU stays on the stand-in deck, whose
operating point converged at every corner.


**Ten cycles started in lock, still drifting at ff (fourth attempt at lock_drift).** The CI
rehearsal of 59ab7c7 (2026-12-24, `.ci/run` on a clean clone) started the ten cycles from the hold
run's pump, bias and DTC state with 5 turn-on cycles. The same-phase drift read 0.90, 0.75 and
2.42 ps a cycle at tt, ss and ff, and the locked cycles' mean +5.9, +4.8 and +15.4 ps. At ff the
locked cycles climb from +4.5 to +25.6 ps; vctrl sits at 0.4727-0.4801 V, while the accepted
lock-point run started vctrl at 0.4799 V and the filter's v1 13.85 mV above it, where the tank's
start lifts vctrl's mean (+13.7 mV over 4-10 ns with the PFD off). In the ten cycles vctrl reads
0.4720 V at the first compared edge, 8 mV below its start, so about 20 mV lie across R1 and the
loop is still pulling the big capacitor. The PFD turns on at 5.67 ns, inside that 4-10 ns window
(the bench prints a note), at tt at 5.87 ns and at ss at 6.90 ns; tt shows the same sign smaller
(vctrl 3-6 mV under v1, the error rising to +12 ps). Cause not proven: the PFD's turn-on inside
the window and the handed state (taken at the stand-in's lock point, 35 mV higher at ff) were not
separated by a run. Next: place the PFD's turn-on after 10 ns (the first compared div edge after
about 16 ns, which needs the lock-point runs' div edges that far), then a run without the handed
state at ff. The row stays in signoff/pending.

**Chain deck's operating point at ff near both ends of the range.** `make loop CORNER=ff
FRAC=2621` and `FRAC=49807` on 59ab7c7 (2026-12-24) stopped in the chain run (`predict`, the
oscillator, dividers and accumulator on transistors): started from the tank alone with 10 Gohm on
every node, as the whole-chain decks at ff are, dynamic and true gmin stepping, source stepping and
then the transient operating point failed ("timestep too small" at 49807; at 2621 ngspice spent 37
CPU minutes in the transient operating point before it was stopped). The same deck cut to 20 ps
(by hand in /tmp, 2026-12-24) found its operating point by dynamic gmin stepping with 1 Gohm on
every node, and also without the tank's .ic; raising gminsteps and srcsteps did not help. The .ic
holds 0.4 V across the tank, whose coil is a short at DC, which is the likely reason the start from
the tank alone is hard there. Fix: a whole-chain deck whose operating point fails from the tank alone
(its log shows source stepping failed) runs again with 1 Gohm on every node (1 nA at 1 V), and so
do its later runs; a run that fails in any other way is not run again, and runs that passed before
take the same path as before.

**The PFD's turn-on moved after the lock-point window, a trial at ff.** A trial on a copy of dbb4e10
(not kept) placed the ten cycles' first compared div edge after 16 ns, so that the PFD turns on after
the 4-10 ns window over which the lock-point runs read vctrl's mean, and lengthened each
lock-point run to 28 ns so that such an edge is in its data (`make loop CORNER=ff`, 2026-12-24).
The lock-point search, now measuring the tank over 18-28 ns, ended 3 paired steps at -55 and -97
ppm, outside its 30 ppm, and the bench stopped before the ten cycles. So the trial shows nothing
about the drift yet; the lock-point search would need a fourth step or its old measuring window
kept.

**The tank started from one instant of a settled tank-only run (fifth attempt at lock_drift).**
The locked cycles of the CI rehearsal of 59ab7c7 climb steadily (tt -0.1 to +12.0 ps, ff +4.5 to
+25.6 ps). Read by 8 ns windows, the top deck's tank in those ten cycles fell 200 ppm (tt) and
510 ppm (ff) from its 8-16 ns window to its 56-64 ns one while vctrl's mean moved by 1 mV or
less, then the loop pulled vctrl up 13-19 mV by the end. The tank deck alone, restarted from the warm averages as the top deck is, moved
-75 ppm over 50 ns and then +90 ppm over the next 130 ns at tt, and -55 then +160 ppm at ff, its
varactor gates still settling after 200 ns (runs by hand in /tmp, 2026-12-24). Restarted from
every node of the oscillator at one instant of a tank that had run 185 ns, the tt tank deck moved
37 ppm in 60 ns and then held. The trial (branch not kept, 989cdca) ran such a 250 ns tank-only
run at the stand-in's lock point and started the top deck's lock-point runs and ten cycles from its
instant, at ff as well (that operating point converged by dynamic gmin stepping). On the top deck
the tank still moved, now upward: 160-480 ppm from its 2-10 ns window to its 10-20 ns one, with vctrl's mean
8-32 mV under its start after the tank's start, and the lock-point search needed its third pair at
tt and ff. The ten cycles (`make loop` at tt and ff on clones of 989cdca, 2026-12-24; figures read
by hand from their lock.txt with the bench's own pair_errors and locked_figures, since the runs
were stopped after the ten cycles and before the bench printed) drifted 1.659 ps a cycle at tt
(mean +7.35 ps) and 1.772 at ff (mean +10.68 ps), against 0.902 and 2.417 from the warm averages.
So the hand-over of the tank's instant does not give a tank that holds its frequency on the top
deck, and it made tt worse; it was not merged. What the five attempts show: the locked cycles
climb while the loop still pulls a tank whose frequency moves over the first 100-200 ns of the
deck, whatever its start; only many more turn-on cycles (attempt 3, 70 cycles: 0.34 ps at ff, at
twice the CPU of the ten cycles) have let it fade. The row stays in signoff/pending.

## Noise budget

**DTC noise taken at a bias the timed edge never has.** benches/model_refnoise.sp held each DTC
cell's input at the level where its output crosses mid-supply and read the output noise there. At
that point the clear inverter sits at high gain, M13 conducts onto the RC node and the reset NOR is
half on; on the timed edge all three are off. The noise, integrated to 100 GHz at the two inverters'
DC gain of some hundreds, was divided by the edge's large-signal slope: 3.67 ps rms an edge for both
cells, a DTC term of 0.946/0.967/0.982 ps rms at 1.755/1.8/1.845 GHz and jitter_ps 1.2165 (model
bench at tt in the CI run of df7072f, 2026-12-25), most of the random jitter estimate. Fix: the
kick deck (benches/model_dtc_kick.sp) puts 2 fC into each cell's RC node at 17 instants along the
timed edge (two again at 4 fC) in the receiver and DTC at code 64 and reads each cell's delay shift;
the noise deck (benches/model_dtc_noise.sp) holds one cell's input, clear, reset, dly and RC node at
the kick run's voltages of each instant and takes the noise current into the node. The budget takes
the white part as one edge's variance, ∫ h² S / 2 dt, and carries the flicker part as a slow delay
density. At tt (`signoff sim signoff/rudnel.toml model --corner tt --out build/work/model_tt`,
2026-12-25) an edge reads 0.20 ps rms, the DTC term 0.053/0.054/0.054 ps and jitter_ps 0.76712;
every model row passed. The first kick window started at the input's crossing and missed the 70 ps
while M13 still holds the node, where the sensitivity was still an eighth of its peak; the window now
starts 0.4 of a delay earlier. With 20 ps time steps the unkicked delays scattered by 0.3 ps and a
double kick read 10 % off the single; the deck keeps 10 ps steps (42 s of CPU at tt).

**The oscillator's noise at the two tank nodes added in power.** The noise deck gave each tank
node's short-circuit current on its own and the budget weighted each by the impulse sensitivity and
added the two in power. The tail's noise reaches both nodes, so the two currents are correlated
(+0.12 to +0.95 below 1 MHz at tt, by a hand run with their sum and difference as outputs), and the
cross term was lost: the oscillator term read 0.629 ps at 1.755 GHz at tt, jitter_ps 1.2165 (CI run
of df7072f, 2026-12-25). Fix: one .noise at each bias point of the ISF-weighted sum of the two
currents, through a noiseless controlled source whose gains the script sets from the measured ISF,
and the flicker taken as one slow source over the cycle, signed by the nodes' own spectra
(doc/noise.md). The model bench at tt now reads 0.915 / 0.856 / 0.812 ps and jitter_ps 1.386;
jitter_ps is 1.4174 at ss (from 1.4043) and 1.8058 at ff (from 1.4121), all within 2.5 ps (commit
ef25517, 2026-12-25, estimates).

## Operating point of the whole-chain decks without source stepping

**Source stepping in the chain and top decks came from the mmd's stored nodes; a start state for
them removes it.** The filled decks of the clean-clone CI run of df7072f (2026-12-25): the chain
deck (loop_chain.sp, `predict`), the lock-point decks (loop_lock.sp, `top0a` to `top1b`) and the
ten-cycle deck (`lock`), were copied under build/ with their includes and cut to 20 ps of transient
(2026-12-25, ngspice 45, one thread, two runs at a time). As in CI, every one of them found its
operating point only by source stepping at tt and ss, and by dynamic gmin stepping at ff.
ngspice printed no singular-matrix warning and named no node, so the blocks were taken out one at
a time. Without the mmd (div held by 1 kohm) the tt chain deck converged by dynamic gmin stepping
in 5.3 CPU s of the process against 16.5 s. Without div2 and with ck2 held low by 1 kohm it converged too. With ck2 held
at its operating level (0.548 V) or high, it needed source stepping again. The mmd alone, with ck2
and mod from sources, needed source stepping in all six states (ck2 at 0, 0.55 and 1.2 V, mod low or
high); a single 2/3 cell converged in all six. So the cause is the three cells in a chain. ck2 rests
at div2's trip point at the operating point, since div2's output is a self-biased inverter behind a
capacitor. The first cell then drives f0 high, and the second cell, clocked high, has no pull-up on
its first two stages: the toggle loop xa, n1a, n2a closes through stages that can only discharge and
rests on leakage (n2a 0.59 V, xa 0.66 V at tt). The third cell, clocked low, holds xa, xb and xm on
leakage alone. On the mmd alone, 10 Gohm on every node let dynamic gmin stepping converge, and 1 Tohm
did not; itl1=500 and gminsteps=100 did not help.

A .nodeset does not serve. On the tt chain deck a .nodeset of the nine third-stage nodes at 0 V
still ended in source stepping (23.8 s). On the mmd alone a .nodeset of its 27 stage nodes at the
very levels that source stepping had found did not help either. Only a .nodeset of all 77 of its
nodes did. Those levels are leakage balances, not logic levels: n2a of the second cell sits at
0.59 V without a shunt and at 0.20 V with the top deck's 10 Gohm, and the corners differ again. So
in a clock state where a node floats, no level for it is defined.

Keepers in the cell were tried on copies of the netlist and not kept. The best one had five
0.15/1 um NMOS a cell: each stage-2 node held low through its clocked foot, gated by its own third
stage, and xa and xm held low through their n2-gated foot, gated by fout and modout. The tt chain
and top0a decks then converged by dynamic gmin stepping, but tt top0b and ss predict still needed
source stepping, and on tt lock dynamic gmin stepping failed (that run was stopped in true gmin
stepping). Three more keepers, on the first stages through the same foot, did not
change that. Off NMOS leakers on the stage-2 nodes did not help at all. It looks as if every stored
node of the three flops would need a keeper of its own (xb has no inverter to drive one), each on the
2.1 GHz path, so the cell was not changed and the mmd bench was not rerun.

Fix: loop_chain.sp and loop_lock.sp hold the cells' third stages for the operating point alone, as
the mmd bench does, and release them at t = 0. The state is the second cell high and the others low,
the state that source stepping had found on the top deck at tt and ff. From it the full-length tt
and ff top0a runs give div edges identical with CI's to 0.01 ps (tt 3.411, 11.199 and 18.974 ns).
The full-length ss top0a gives 2.493, 3.614, 11.401 and 19.176 ns against CI's 4.729 and 12.512: a
first division of two ck2 periods, then CI's spacing 1.11 ns earlier. The chain deck's div edges
moved as well, to 2.29 and 10.09 ns at tt (CI 4.53 and 12.31), 2.49 and 10.29 at ss (4.73 and 12.51),
and at ff they are CI's. The fits read the chain deck's delays only after 5 ns, and in CI the chain
and top decks at tt already started 1.1 ns apart. The loop bench then ran with the fix at tt, ss
and ff (`signoff sim`, 2026-12-25, and the CI rehearsal of 147775a): every loop row that passed
before still passed; the chain deck's oscillator-to-ck2 delay moved by 0.1 ps at tt, and
model_agreement read 8.98 and 10.17 % at tt and ss against 6.53 and 13.63 before (ff, whose decks
start as before, 9.81 both times).

| deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| predict | source 17.0 | gmin 4.0 | source 19.3 | gmin 3.4 | gmin 10.3 | gmin 3.0 |
| top0a | source 24.7 | gmin 6.0 | source 25.1 | gmin 6.3 | gmin 12.4 | gmin 5.8 |
| top0b | source 30.4 | gmin 7.2 | source 28.0 | gmin 6.2 | gmin 14.7 | gmin 6.3 |
| top1a | source 28.2 | gmin 7.4 | source 30.0 | gmin 5.9 | gmin 12.0 | gmin 5.9 |
| top1b | source 27.6 | gmin 9.0 | source 37.2 | gmin 6.9 | gmin 11.6 | gmin 6.0 |
| lock | source 110.2 | gmin 20.7 | source 130.0 | gmin 26.6 | gmin 64.0 | gmin 17.3 |

"source" means that dynamic and true gmin stepping failed and source stepping converged; "gmin" is
dynamic gmin stepping. The figures are the operating point's CPU seconds, ngspice's total analysis
time less its transient time (`rusage all`). The process CPU of each run is 2-5 s more. Over the 18
decks the operating point took 633 s before and 154 s after. The ten-cycle deck's operating point
still takes about three times a lock-point deck's; that was not traced.

The settling decks' single singular-matrix warnings come from the first factorisation, at the
all-zero start, before gmin stepping. They do not come from missing DC paths. xlf.on is the output of
the filter's preset inverter (XMI5p, XMI5n), driven in every state. xlf.lc is a tap of the preset
ladder XRL0-XRL7. In the settling deck the preset is on at t = 0 (pre1 high), and XMH and XMF then
drive the ladder: lc reads 0.30 V at tt. In the hold deck the preset is off and the ladder has only
off-transistor leakage (1.07 V at tt), but there ngspice named no node of it. xcp.dndummy is the
pump's dummy inverter output (X222 and X338 to vdda, X243 to vssa, all gated by dn), driven to
vdda while dn is low.

## Ten cycles at ff with the oscillator's slow nodes held

**Sixth attempt at lock_drift: the top deck at ff starts from the warm state, as at tt and ss.**
At ff the top deck (the lock-point runs and the ten cycles) started from the tank alone, its slow
nodes (vbpf, vrep, vbl and the varactor gates) from the operating point, because in the CI rehearsal
of 2026-12-22 the chain deck's operating point with them held took 28 minutes to fail. The top deck
has since carried its own 10 Gohm shunt: the ff lock-point deck of the CI run of df7072f with the
slow nodes held, cut to 20 ps (by hand in /tmp, 2026-12-25), converged by source stepping in 37 s of
ngspice's analysis time against 15 s from the tank alone. Fix: only the chain deck starts from the
tank alone at ff (`TANK_ONLY_AT`); the top deck holds the slow nodes at every corner. Run:
`signoff sim signoff/rudnel.toml loop --corner ff` on a branch with this change and the mmd start
state above (2026-12-25), figures read with the bench's own `pair_errors` and `locked_figures` from
its lock.txt once the ten cycles had ended:

| corner | run | lock-point pairs | tank from its 8-16 ns window to its 56-64 ns one | drift, ps a cycle | locked cycles' mean | correction ratio |
|---|---|---|---|---|---|---|
| ff | CI run of df7072f (tank alone) | 3 | -519 ppm | 2.417 | +15.38 ps | 0.276 |
| ff | slow nodes held | 1 | -287 ppm | 1.453 | +10.03 ps | 0.323 |
| ss | CI run of df7072f | 2 | +8 ppm | 0.75 | +4.8 ps | 0.24 |
| ss | mmd start state (the slow nodes were already held at ss) | 2 | -47 ppm | 0.289 | +3.97 ps | 0.133 |
| tt | CI run of df7072f, and the same with the mmd start state | 2 | -201 ppm | 0.902 | +5.86 ps | 0.219 |

So ff comes nearer but still misses 1 ps a cycle; lock_drift stays in signoff/pending. What is left
is the tank's own fall over its first 50 ns. Four 64 ns runs of the tt lock-point deck of df7072f
with the PFD held off (by hand in /tmp, 2026-12-25) separate it from the pump's turn-on and from the
handed state:

| run | tank from 8-16 ns to 56-64 ns | vctrl over the same windows |
|---|---|---|
| as filled (pump, bias and DTC from their operating point) | -107 ppm | +1.2 mV |
| with the hold run's pump, bias and DTC state | -95 ppm | +1.4 mV |
| tank kicked to 0.3 V a side (0.2 V in the bench) | +166 ppm | +6.6 mV |
| tank kicked to 0.374 V a side, the chain run's amplitude | +438 ppm | +11.0 mV |

The handed state is not the cause (-95 against -107 ppm). A larger kick lifts vctrl more (the
varactors couple the tank's start into it; about 96 ppm a mV at tt) and, with vctrl's part taken out
at that gain, leaves a larger fall: about -220, -470 and -620 ppm for the three kicks. The
oscillator's start therefore disturbs a node that recovers over some 50 ns, most likely the tail's
filtered gate vbpf, which dipped 18 mV at the start of the warm-up run and took some 200 ns to come
back. The lock-point runs measure the tank over 10-20 ns, inside that recovery, so the ten cycles
start about 100-300 ppm from lock and the loop is still pulling when they are judged. Not tried yet:
a lock-point window after the recovery, or a start that leaves vbpf undisturbed.
