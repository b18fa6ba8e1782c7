# Real-number model

The model runs Rudnel's control logic (rtl/ctrl.sv, as synthesised) around real-number
SystemVerilog models of every analog block, in Verilator. Each block reads its parameters at time
0 from a params.json that the model bench measures at the same corner from the block schematics
(model/measure.py); a key that is missing stops the run. Nothing in the model is a fitted constant
of its own, and no params file is committed: benches with no corner take theirs from
model/design_values.py, which writes the architecture's targets.

## Blocks

One file a block, each written as its equations.

| file | block | model | parameters |
|---|---|---|---|
| reference.sv | crystal | 125 MHz edges from a start phase, one phase step, one alignment move | plusargs |
| rx.sv | receiver | fixed 100 ps share of the path delay plus `rx.supply_s_per_v` (vdda - vdd) | rx.* |
| dtc.sv | DTC | refd = ref_in + `dtc.delay_s[code]` + supply term; the 128-entry table is the INL | dtc.* |
| pfd.sv | tristate PFD | flops set by refd and div; a flop that holds drives its state, one that does not (`up_holds`, `dn_holds` 0) drives its state AND its input, so its output falls with the input and rises again at the input's next rise; the reset fires when both outputs are high and clears both flops `reset_delay_s` later; each output reaches the pump `min_pulse_s` after it rises, so a narrower pulse does nothing | pfd.* |
| bbpd.sv | sampling flop | samples div at refd + `offset_s`; late = 1 when div rose after that instant (`late_when_div_late` 1, as measured) or before it (0); random within `window_s` of div's edge (seeded) | bbpd.* |
| cp.sv | charge pump | up and down current tables against the output voltage, scaled by (icp + 4)/8, plus leakage; re-read every 100 ps while a switch is on | cp.* |
| lf.sv | loop filter | exact modal solution of the three-node RC network between events (below) | lf.* |
| vco.sv | oscillator | f = f_band(vctrl) + pushing (vdda - vdd) + drift (T - T0); phase as a real | vco.* |
| div2.sv | divide-by-2 | ck2 toggles on each rising oscillator edge, `div2.delay_s` later | div2.delay_s |
| mmd.sv | 14/15 divider | the ck2 edge that raises div reads mod; div rises `div.delay_s` after ck2 and falls `div.high_s` later | div.* |
| fcnt.sv | counter | 10-bit count of ck2 edges, en retimed by two ck2 flops, clr asynchronous | none |
| params.sv | reader | flattens params.json into dotted keys ("vco.bands.3.f_osc_hz.2") | +params=PATH |

The filter is C dx/dt = -G x + b i with nodes vc1 (C1), v1 (C2) and vctrl (C3). With
S = C^-1/2 G C^-1/2 = Q L Q' found once by Jacobi rotations, each mode y = Q' C^1/2 x decays as
e^-lh towards its forced value, and the mode with l = 0 (the network has no path to ground)
ramps as beta i h. Between two pump events vctrl is therefore p + q h + r1 e^-l1 h + r2 e^-l2 h,
which the oscillator integrates in closed form. Over each half cycle the oscillator takes f on
the tangent of the band's curve at the step's start, so

    dphase = f(v0) h + K(v0) (integral of vctrl dt - v0 h)

and the time of the next half cycle is solved from it by Newton's method. A pump, preset, band
or enable event wakes the oscillator, which integrates up to the event and solves again, so every
edge time is exact to the 1 fs event grid.

rudnel_analog.sv wires the blocks as in the chip; its ports mirror ctrl's analog side, and vctrl
and the PFD's last phase error (`phase_err_s`, div - refd) are real outputs. rudnel_model.sv
adds ctrl and the checks, each a line starting "assertion:" in the log:

- vctrl within 0.35-0.85 V while locked,
- exactly one div edge between falling ref edges while locked (lockdet samples on that edge),
- no unknown code, band, pump code or preset while the bias is on.

## Runs

model/runner.py builds the testbench tops once per run folder (`verilator --binary --timing -O2`)
and runs them.

| case | top | what it does | figure |
|---|---|---|---|
| cold start | model_tb.sv | reset, FRAC written and read back, CTRL.EN; the sequencer runs bias, band search, lock and LMS; the output frequency averaged over 64 reference cycles must come within 10 ppm of the target and stay there for at least the last 4 us of a 32 us run | coldstart_us (worst) |
| spur | model_tb.sv | cold start at ratio 14.5 + 1/64 (F = 33792), then 16 accumulator periods (14864 ck2 edges) after 40 us; the time error of the ck2 edges is transformed on exactly those periods, and the largest bin that is not a reference harmonic gives 20 log10(2 pi f a / 2) | frac_spur_dbc |
| LMS gain | model_tb.sv | the cold starts and the spur run record the DTC gain each reference cycle; its mean over the run's last 4 us, the loop locked throughout, against the DTC's codes per output period at the run's fraction word, from the corner's DTC table over the codes the gain spans (runner.ideal_gain) | lms_gain_error_codes (worst) |
| phase step | step_tb.sv | accum.sv alone drives the models at a given band, pump code and DTC gain, the filter started at vlock; after one alignment move the PFD turns on and the reference steps by step_s at a given cycle | list of div - refd errors (for loop.model_dev_pct) |

The cold-start targets are both ends of the range (F = 2621 and 49807), 1.8 GHz (F = 26214) and
every band edge inside the range, where the target sits halfway between two bands at the search
voltage of 0.6 V, each from two reference start phases (seeds 1 and 2).

The phase step is called as

    runner.phase_step(params_path, step_s=100e-12, frac=26214, cycles=400, band=7, vlock=0.6,
                      gain=23552, icp=4, step_cycle=200, outdir=None)

and returns one error a reference cycle, cycle 0 being the first comparison after the PFD turns on.

## Model bench

`make model CORNER=tt` runs `signoff sim signoff/rudnel.toml model --corner tt`. model/bench.py
measures the blocks at the corner (model/measure.py), prints bw_mhz and pm_deg from the s-domain
loop (model/loop.py) at 1.755, 1.8 and 1.845 GHz, jitter_ps and supply_jitter_ps from the noise
budget (model/noise.py, estimates from .noise and the impulse sensitivity function), then runs the
cold-start sweep and the spur run two at a time. It also prints the bandwidth's extremes and the
smallest phase margin over the cold-start targets, the count of assertion failures and its CPU
seconds. A step that fails prints no figure of its own and says why.

## Planted fault

`fault_pump` (tests/faults/pump_reference_leg.patch) draws the bottom device of the pump's
reference leg, MNBref, at 1.5 times its width. Every stack mirrored from it then carries two
thirds of its current, up and down alike, so the pump's own unit check still reads 8 units at the
reset code while the pump delivers about two thirds of its 202 uA. On a patched copy (`signoff sim
signoff/rudnel.toml model` at each corner, run by hand on 2026-12-23) the model bench printed
bw_mhz = 1.247 at tt, 1.097 at ff and 1.520 at ss, so the bandwidth row missed its 1.4 MHz floor
at tt and ff.

Since 2026-12-24 the fault is aimed at the pump bench's row cp_gain (the pump's current at 0.6 V
over the reference current the bias feeds it, 7.6 to 8.4) instead of the bandwidth row. A [[fault]]
reruns its row's bench at every corner, and the model bench's three reruns took 3,881 CPU s in the
CI rehearsal of 59ab7c7, where the pump bench takes about 10 s a corner. On a patched copy
(`signoff sim signoff/rudnel.toml cp --corner tt`, 2026-12-24) the row read 5.62 against 8.07 on
the product. CI no longer reruns the model bench on the patched pump, so the bandwidth row's own
response to this slip rests on the hand run of 2026-12-23 above. The slip drawn at twice the width, used before, halved the current; with the pump's
pulse fit in the model (doc/failures.md) the fit's first-span rates then left their 0.2-2.0
window at tt and ff, and the model bench stopped without a figure.
A first attempt that drew the pump bias resistor Rb at twice its length stopped the block
measurements in the oscillator's pushing deck instead, so the row would have failed without a
figure. It was replaced.

## Results

Figures of the model, with parameters measured from the schematics (pump and bias extracted) at
each corner, from the model bench in the CI rehearsal of f961524 (2026-12-26, `.ci/run` on a clean
clone); every figure but lms_gain_error_codes, which that run added, is as in the rehearsal of
57812ae, whose records it repeated column for column. Jitter figures are estimates from .noise, charge kicks and the impulse sensitivity function,
not from a noisy transient.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bw_mhz (farthest of three frequencies from 2 MHz) | 1.4-2.6 MHz | 1.627 | 1.832 | 1.476 |
| bw over the cold-start targets | | 1.507-1.751 | 1.701-1.944 | 1.344-1.522 |
| pm_deg (smallest) | >= 50 | 56.49 | 54.68 | 55.37 |
| coldstart_us (worst of its runs) | <= 20 | 10.44 | 17.33 | 16.02 |
| jitter_ps, estimate | <= 2.5 ps rms | 1.105 | 0.580 | 1.715 |
| supply_jitter_ps, estimate | <= 30 ps pk-pk | 5.41 | 6.73 | 6.33 |
| frac_spur_dbc (stretch) | <= -45 | -55.1 | -51.0 | -64.1 |
| lms_gain_error_codes (worst of its runs) | <= 3 codes | 1.06 | 0.79 | 0.43 |
| assertion failures | 0 | 0 | 0 | 0 |
| bench CPU (cpu_s) | | 1411 s | 1373 s | 1405 s |

The bandwidth row judges the lowest, middle and highest output frequency. Between them, at the
cold-start targets that sit halfway between two bands, the bandwidth at ff reads down to 1.344 MHz
(1.425 in the CI rehearsal of 147775a, before the PFD's flops held their state and its pulses grew
by 10-17 ps, which lowered the pump's charge rate in short pulses; doc/failures.md).

An earlier table, since replaced, came from these runs on older code: `signoff sim
signoff/rudnel.toml model --corner tt` (and `--corner ss`, `--corner ff`), schematic blocks,
Verilator 5.046. Runs before the block
measurements' divider and BBPD decks were revised read the same to the printed digits but for the
spur (-51.3 dBc at tt, -57.2 dBc at ff) and the ff cold start (16.40 us). A first ss run stopped in the block measurements, whose BBPD
deck saw late = 1 at every skew from -3.0 to +3.3 ps; with that deck's wider skews the second ss
run gave that table's column.
At tt every cold start locked in the band nearest its target, with vctrl between 0.49 and
0.70 V. The slowest cold starts (F = 2621, 37284, 45934, 49807, 12.9-13.8 us) wait for LMS: until
lock is declared (13.4 us, after 1024 steady cycles) the DTC runs on its preset gain of 92 codes a
period against about 89 measured, and the residue pattern then moves the 64-cycle mean by up to
12 ppm. The plot shows the slowest run. At ff the DTC's range is 644 ps, so the gain LMS has to
reach is about 110 codes against the preset 92, and the cold starts there take 13.8-16.5 us; the
1.8 GHz target, where the residue pattern repeats every five cycles, settles before lock (6.9 us).
At ss the range is 1028 ps and the gain about 69 codes, so LMS walks 23 codes down from the preset
and the slowest cold start takes 17.3 us, the closest any corner comes to the 20 us limit. A
preset gain nearer the corners' mean, or a larger LMS step until the first sign change, would
take most of that wait out; both are the logic's choice.

![cold start at tt](model_coldstart_tt.png)

The block measurements take most of the bench's CPU (three decks at a time): 869 s of ngspice
CPU at tt, 310 s of it in the pump's pulse deck, in `signoff sim signoff/rudnel.toml model
--corner tt` on 2026-12-24 (doc/bench_cpu.md); the Verilator build takes about 80 s and each of
the 21 runs about 1-2 s. The whole bench read 924 s at tt in that run (709 s at tt, 741 s at ss
and 664 s at ff in earlier runs), above the 10 CPU minutes it aims at.
