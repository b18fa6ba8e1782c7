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
