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
