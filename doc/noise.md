# Block measurements, loop and noise budget

The model takes its parameters from short transistor-level decks run at the model bench's own
corner. `model/measure.py` writes them into the run folder as `params.json`; `model/loop.py` builds
the linear loop from them, and `model/noise.py` turns the measured noise sources into a phase-noise
budget and the supply-induced jitter. `make budget CORNER=tt` runs all three by hand in
`build/budget/CORNER/`, behind a header written as signoff writes it for that corner, and prints the
budget by source. Every jitter and phase-noise figure below is an estimate from simulated
sensitivities and device noise: ngspice devices are silent in a transient, so no figure here is a
measured random jitter.

## Decks

Each deck is a plain ngspice deck in `benches/model_*.sp`, filled with the corner's header and
cells and run in `blocks/` of the run folder, three at a time, one thread each. Every block is
loaded by its next stage and driven through a real source impedance.

| deck | what it measures | params keys |
|---|---|---|
| model_vco_tune (2 runs) | oscillator frequency of all 16 bands at vctrl 0.3, 0.5, 0.7 and 0.9 V, each run 2.6 ns from the last run's running state, vctrl on v1 through the filter's R3 and C3 | vco.bands |
| model_vco_push | band 7 at 0.6 V: supply 30 mV either side of the corner's and at it, then -40 and 125 C with a Vbe thermometer | vco.pushing_hz_per_v, vco.drift_hz_per_k |
| model_vco_isf | 20 charge kicks of 10 fC into outp, 3.3 ns apart with golden-ratio offsets, in one 75 ns transient; a 20 mV vctrl ramp at the end; tank to ck2 through div2 | vco.isf, vco.cvar_f, div2.delay_s |
| model_vco_noise | the tank held at 8 points of its running cycle (from the kick run): .noise of the short-circuit current into each tank node, 10 kHz to 100 MHz, and of the two currents' sum weighted by the impulse sensitivity at that point, 10 kHz to 100 MHz and at the carrier | noise.vco_tank |
| model_div | the 14/15 divider at 14, ck2 from a 40 ps clock through an output buffer at half the kick run's frequency, into the PFD and BBPD; the supplies ramp up from zero | div.delay_s |
| model_cp | pump up and down currents over 0.1 to 1.1 V at the reset code, current per icp unit (codes 4 and 11), leakage, .noise with both switches on | cp.*, noise.cp_on |
| model_lf | R1, R3 from DC and C1, C2, C3 from 1 MHz admittances of a filter alone; the three presets with pump and oscillator attached; .noise at vctrl, pump off | lf.*, noise.lf_vctrl |
| model_dtc | receiver and DTC delay, pad to refd, for codes 0 to 127 in one run; receiver and DTC delay at 20 mV either side of the supply | dtc.delay_s, dtc.supply_s_per_v, rx.supply_s_per_v, noise.slopes_v_per_s |
| model_refnoise | .noise of the receiver's first stage at its self-biased point | noise.rx |
| model_dtc_kick | receiver and DTC at code 64, loaded as in model_dtc: two timed edges without kicks give each cell's input crossing and delay; then 2 fC kicks into both cells' RC nodes on each timed edge, at 17 instants from -0.4 to 1.04 of the cell's delay after its input's crossing, two of them again at 4 fC | noise.dtc_edge.CELL: instants_s, h_s_per_c, bias |
| model_dtc_noise | .noise of the short-circuit current into one cell's RC node (code 64, loaded by a second cell), its input, clear, reset and dly held at each kick instant's voltages from the kick run, 10 kHz to 1 GHz | noise.dtc_edge.CELL: freq_hz, psd, white_psd |
| model_pfd | PFD pulse at zero skew and reset after the later edge at 1 ns skew; BBPD decisions at skews of a few ps, each after a priming cycle of the opposite sign | pfd.*, bbpd.* |

Notes on the keys. `dtc.supply_s_per_v` is the DTC alone (ref to refd); the receiver's is
`rx.supply_s_per_v`, so the reference path's delay sensitivity is their sum. `lf.c3` is the filter
cell's own C3; the oscillator's load on vctrl while running is `vco.cvar_f`, and the loop adds it to
C3. `bbpd.offset_s` is the skew at the PFD pins (div after refd) at which `late` flips, and
`bbpd.window_s` is the bracket of tested skews around it (a noiseless run resolves every tested
skew, so this is the test's resolution, not a metastability window); `pfd.reset_delay_s` runs from
the later input's edge to the end of the earlier output's pulse (propagation plus reset), and
`pfd.min_pulse_s` is the up and down pulse width at zero skew; `bbpd.late_when_div_late` is the
BBPD's sense (1: late = 1 when div comes after refd), which the model's bbpd.sv follows.
The divider delays are folded into one input period each, since the edge that caused a given output
edge is not counted. `vco.isf` holds the impulse sensitivity as rad/C (`h_*`) and as Gamma, with
q_max the single-ended tank capacitance (from the coil's 1.5 nH and the measured period) times the
swing. `cpu_s` lists each deck's CPU seconds (its process's, from wait4), and `elapsed_s` the
elapsed time that ngspice's own log gives, which a loaded machine stretches.

The tuning points come from 2.6 ns runs, so they read the tank a few hundred ppm away from its
settled frequency (its bias filters settle over 100-300 ns). That moves the lock voltage by a few
mV and leaves the slope, which is what the loop uses, unchanged.

## Loop

The loop gain is taken in the oscillator's phase,

    L(s) = Icp Z(s) Kvco / (s N_osc) exp(-s tau),   N_osc = f_osc / f_ref,

where Z is the pump current at v1 to vctrl through C2, R1 + C1 and R3 + C3 (C3 including the
oscillator's running load), Icp the mean of the up and down currents at the lock voltage, and Kvco the
slope of the chosen band's fitted curve at the lock voltage. The band is the one whose frequency at
0.6 V lies nearest the target, as the band search lands. tau is half a reference period for the
sampling PFD plus the div2 and mmd delays. The DTC sits in the reference path, outside the loop, so
its delay does not enter the margin. The bandwidth is the unity-gain frequency. The loop is solved at
1.755, 1.8 and 1.845 GHz; the bandwidth printed is the one farthest from 2 MHz and the margin the
smallest.

## Noise budget

Each source becomes an output time-error density (s²/Hz, one-sided), shaped by the closed loop, and
is integrated from 10 kHz to 40 MHz.

- Receiver: the output noise of its first stage at its switching point, integrated over the
  sweep, divided by the slope of that node on the timed edge (from the DTC run at code 64), is one
  edge's rms error; as a white sequence at 125 MHz it is 2σ²/f_ref, through L/(1+L). This is the
  DTC's old method (a held bias, its noise at the small-signal gain, over the slope), but the stage
  is held at its own trip point, which its edge passes, and has no clear or reset path; at 0.02 ps
  it is left so.
- DTC: each cell's delay sensitivity h(t) (s/C) to charge at its RC node, read from the kicks'
  shifts of the cell's output edge against its input, and the noise current density S(t, f) into
  that node held at the same instants of the edge, with M13 and the plate resets as off as they are
  there. The white part, S at 1 GHz (the top of the sweep), gives one edge's variance
  σ² = ∫ h² S_white / 2 dt, a white sequence at 125 MHz (2σ²/f_ref). The flicker part, S above its
  white level, is slow against the edge and moves neighbouring edges alike, so it is carried as a
  delay density (∫ h √S_flicker dt)² at its own frequency, not as a per-edge term. The two cells add
  in power, through L/(1+L). The kicks before the input's crossing carry M13's noise while it still
  holds the node (the node's reset noise, sampled as M13 lets go). At the instants where the sense
  inverter is at high gain its gate-drain coupling lifts the density at 1 GHz to up to 1.5 times
  (tt) its 100 MHz level; the 1 GHz value is taken, and the rise above 1 GHz is left out, as is the
  noise of each cell's two inverters at their own nodes.
- Pump: the noise with both switches on, as in the reset pulse, gated by the pulse width d/T: d·S
  for the white part and d²·S for the flicker part, referred to time by T/Icp, through L/(1+L).
  The deck reads the current as the voltage on a noiseless 0.1 Ω sense between the held source and
  the output, and the parse divides that density by the resistance squared (`pump_noise` in
  model/measure.py). Until 895b67e it took the voltage density as the current's, 100 times low in
  power: the pump term read 0.016 ps at tt, a tenth of its size.
- Filter: vctrl noise with the loop open, through Kvco/(2π f_osc f), through 1/(1+L).
- Oscillator: at each of the 8 bias points one .noise gives the density of h(θ) i_outp + h(θ+½) i_outn,
  the two short-circuit currents weighted by the impulse sensitivity at that phase (outn's is outp's
  half a cycle later) in a noiseless controlled source, so that a device whose noise reaches both
  nodes adds in amplitude and independent devices add in power. The white part is that density at
  the carrier averaged over the cycle; the flicker part is taken as one slow source over the cycle
  (see below). Both over (2πf)², through 1/(1+L).
- Not simulated: the reference source, div2 and mmd, and the output buffer enter at the
  architecture's allocations (0.2, 0.3 and 0.2 ps) and are printed as allocations. The PFD's and the
  BBPD's own noise is not estimated.
- The DTC's rounding after LMS (LSB/√12 a reference edge) is deterministic and is printed apart from
  the total.

Supply-induced jitter is the peak-to-peak output error for 3 mV peak at 1 MHz on vdda: the receiver
and DTC delay sensitivity through L/(1+L), plus the oscillator's pushing through 1/(1+L), added as if
in phase. The feedback path's (div2, mmd) delay sensitivity is not measured and not included.

## Oscillator noise: correlated currents at the two nodes

The tail's noise splits between outp and outn, so the two currents are correlated. In a hand run
of the noise deck with the unweighted sum and difference of the two currents as extra outputs (tt,
schematic cells of commit df7072f, 2026-12-25), their correlation was +0.95 below 1 MHz at the two
crossings of the cycle and +0.12 to +0.36 at the other six points, -0.10 to -0.26 at the carrier
and -0.88 to -0.95 at 100 MHz. Until commit ef25517 each node's density was weighted on its own and
the two were added in power, which drops the cross term; the weighted sum keeps it.

A .noise at one bias point cannot tell how a source's noise there is correlated with its noise at
another point, since each point is its own operating point. For flicker the model takes one slow
source over the cycle, as before: its terms at the bias points add in amplitude. The weighted sum
gives each point's flicker magnitude with the cross term of the two nodes in it; the sign comes from
the nodes' own flicker spectra, as h_p √S_p + h_n √S_n, that is as if both nodes carried one
source of one sign, which the positive correlation below 1 MHz at every point supports. A source of
opposite signs at the two nodes (the PMOS pair's own noise returns through the tail node) gets the
right magnitude at each point but may take the wrong sign. At tt the choice lies between the plain
amplitude sum of the two nodes' terms (oscillator 0.886 ps at 1.755 GHz) and the unsigned sum of
the weighted magnitudes (1.048 ps), both worked from the same params.json by hand.

Model bench, `signoff sim signoff/rudnel.toml model --corner CORNER`, before in the CI run of
df7072f and after at commit ef25517 (tt, ss, then ff, one at a time), all on 2026-12-25. Every
figure is an estimate from the model's budget on schematic blocks with the pump and bias extracted;
the jitter limit is 2.5 ps rms.

| corner | oscillator at 1.755 / 1.800 / 1.845 GHz, before (ps rms) | after (ps rms) | jitter_ps before | after | noise deck CPU before / after (s) | bench CPU before / after (s) |
|---|---|---|---|---|---|---|
| tt | 0.629 / 0.588 / 0.558 | 0.915 / 0.856 / 0.812 | 1.2165 | 1.386 | 26 / 24 | 1539 / 1346 |
| ss | 0.172 / 0.161 / 0.165 | 0.267 / 0.251 / 0.257 | 1.4043 | 1.4174 | 19 / 15 | 1502 / 1357 |
| ff | 1.074 / 1.079 / 1.046 | 1.555 / 1.562 / 1.514 | 1.4121 | 1.8058 | 29 / 20 | 1521 / 1186 |

The bench CPU is the cpu_s each run printed; the CI run shared the machine with the other benches.

At tt, worked from each run's params.json, the white density over the cycle is 114.8 (rad/s)²/Hz
before and 131.3 after, and the flicker phase-rate density at 10 kHz 7.4e5 before and 1.57e6 after.
The white density rises by 14 % (the currents are slightly anticorrelated at the carrier while the
two weights mostly have opposite signs); the flicker density doubles, since the two nodes' terms
over the cycle are nearly equal and now add in amplitude. Every model row passed at the three
corners; ff now has the largest jitter. The table of the section "Results before the repairs"
predates the weighted sum.

## Results with the repaired pump, DTC and oscillator terms

Run: the model bench in the CI rehearsal of 57812ae (2026-12-25, `.ci/run` on a clean clone; the
rehearsal of f961524 on 2026-12-26 printed the same jitter and supply jitter at each corner),
worked again from each corner's params.json by `model/budget.py`; schematic block measurements
with the pump and bias extracted. Every figure is an estimate; each column is the worst of the three
output frequencies (1.755 GHz at tt and ss, 1.8 GHz at ff).

| figure (ps) | tt | ss | ff |
|---|---|---|---|
| receiver | 0.019 | 0.030 | 0.015 |
| DTC | 0.050 | 0.078 | 0.035 |
| pump | 0.172 | 0.201 | 0.151 |
| filter | 0.144 | 0.161 | 0.129 |
| oscillator | 0.999 | 0.304 | 1.653 |
| allocations (reference 0.2, div2 and mmd 0.3, output buffer 0.2) | 0.41 | 0.41 | 0.41 |
| random jitter, 10 kHz to 40 MHz, rms (jitter_ps) | 1.105 | 0.580 | 1.715 |
| DTC rounding, apart | 0.457 | 0.612 | 0.349 |
| supply jitter, 3 mV at 1 MHz, pk-pk: receiver and DTC / pushing | 4.25 / 1.16 | 5.82 / 0.91 | 2.97 / 3.36 |

In the CI rehearsal of 147775a, before the PFD's flops held their state, the same figures read
1.026, 0.551 and 1.627 ps rms: the wider PFD pulses since lowered the loop's bandwidth (1.78, 2.26
and 1.57 MHz then, 1.63, 1.83 and 1.48 now, doc/model.md), which lets more of the oscillator's
noise through.

The oscillator now dominates the random jitter at every corner (its flicker through the ISF's DC
term, largest at ff), and the DTC, taken on its timed edge, has fallen below the pump. The
oscillator's curve in doc/phase_noise_tt.png has a step of about 2 dB near 6 MHz, which the plot
before the weighted sum did not have. Worked from the tt params.json (2026-12-25): at two of the
eight bias points (1 and 5) the sign taken for the flicker term, that of h_p sqrt(S_p) + h_n
sqrt(S_n) of the nodes' own flicker parts, flips at 6.16 MHz, where the two signed terms cross, so
those points' terms change sign there at full magnitude. The step is a limit of the sign rule, not a
feature of the oscillator; it was left as it is. The supply figure still uses the oscillator's DC pushing.

## Results before the repairs

Runs: `make budget CORNER=tt` and `make budget CORNER=ff` at commit 7229f01, and at ss the same
target at commit a051fa1 followed by `model/measure.py --reuse dtc tune isf push refnoise cp lf` at
7229f01 (the first ss run's BBPD skews missed the ss offset, see the failure notes; only the PFD,
divider and tank-noise decks ran again). All figures are from the model's linear loop and budget on
schematic block measurements; every jitter figure is an estimate.

| figure | tt | ss | ff |
|---|---|---|---|
| bandwidth at 1.755 / 1.8 / 1.845 GHz (MHz) | 2.14 / 2.24 / 2.31 | 2.11 / 2.19 / 2.09 | 2.33 / 2.21 / 2.22 |
| phase margin, worst (deg) | 53.5 | 52.1 | 54.9 |
| Kvco at the lock point (MHz/V) | 159-183 | 167-180 | 157-163 |
| Icp at the lock point (uA) | 202 | 173 | 238 |
| random jitter 10 kHz-40 MHz, worst (ps rms, estimate) | 1.28 | 1.39 | 1.35 |
| of it: DTC / oscillator / filter (ps) | 1.08 / 0.52 / 0.14 | 1.30 / 0.18 / 0.16 | 0.96 / 0.84 / 0.11 |
| DTC rounding, deterministic, apart (ps) | 0.55 | 0.67 | 0.43 |
| supply jitter, 3 mV at 1 MHz, worst (ps pk-pk, estimate) | 4.55 | 6.52 | 4.25 |
| of it: receiver and DTC / pushing (ps) | 4.12 / 0.43 | 5.73 / 0.79 | 2.80 / 1.45 |
| pushing, band 7 at 0.6 V (MHz/V) | +3.14 | +5.75 | +11.20 |
| receiver / DTC delay against supply (ps/mV) | -0.109 / -0.468 | -0.150 / -0.664 | -0.105 / -0.279 |
| DTC range, codes 0 to 127 (ps) | 817 | 1028 | 644 |
| PFD pulse at zero skew (ps) | 183 | 242 | 142 |
| BBPD flip, div after refd (ps) | -2.1 | -2.7 | -2.4 |
| div2 / mmd delay (ps) | 104 / 307 | 185 / 429 | 44 / 226 |
| impulse sensitivity, Gamma rms / dc | 0.39 / -0.14 | 0.36 / -0.05 | 0.43 / -0.16 |
| ngspice CPU of the measurement (s) | 1000 | 1085 | 873 |

The oscillator alone, free-running, reads -98, -109 and -94 dBc/Hz at 1 MHz from 3.56, 3.46 and
3.64 GHz (tt, ss, ff) in this estimate, with the flicker part still dominant up to several MHz; the
loop takes it out below its 2 MHz bandwidth.

In that table the random total is dominated by the DTC as it was then taken, at each cell's trip
level (the next section takes it on the edge), and by the oscillator's flicker noise, which its
ISF's DC term carries up (largest at ff, smallest at ss). The pump and the receiver are negligible.
The supply figure is dominated by the reference path's delay sensitivity, which the loop passes at
1 MHz with some peaking; pushing adds little since the oscillator's bias no longer follows the
supply.

The measurement takes 870-1085 s of ngspice CPU a corner on this loaded machine, against about 6
minutes aimed for. The DTC table (128 codes in one 1 us run, 310-340 s) and the tuning curves (64
short runs, 300-410 s) take most of it; the three-at-a-time runs finish in 6-8 minutes of wall time.

### DTC noise on the timed edge

The table above took each DTC cell's output noise with its input held at its trip level, where the
clear inverter is at high gain, M13 conducts onto the RC node and the reset NOR is half on (on the
timed edge all three are off), integrated it at the two inverters' DC gain and divided it by the
edge's slope. The kick and noise decks now take it on the edge. Both columns are model bench runs at
tt on schematic block measurements; every figure is an estimate.

| figure at tt | held at the trip level | on the timed edge |
|---|---|---|
| run | model bench at tt in the CI run of df7072f (2026-12-25) | `signoff sim signoff/rudnel.toml model --corner tt --out build/work/model_tt`, 2026-12-25 |
| DTC term at 1.755 / 1.8 / 1.845 GHz (ps rms) | 0.946 / 0.967 / 0.982 | 0.053 / 0.054 / 0.054 |
| one edge of both cells (ps rms) | 3.67 | 0.20 (white) |
| receiver term (ps rms) | 0.020 / 0.020 / 0.021 | 0.020 / 0.020 / 0.021 |
| jitter_ps, worst | 1.2165 | 0.76712 |
| ngspice CPU of the DTC's noise decks (s) | 19 (model_refnoise, receiver with it) | 42 (model_dtc_kick) + 1 (model_dtc_noise); model_refnoise 1 |

In the run on the edge, the delay sensitivity to charge at each cell's RC node rises from zero
while M13 still holds the node to about -2 ps/fC once the clear inverter has let go (0.1 of the
cell's delay after its input's crossing), climbs to -3.35 ps/fC at 0.72 of the delay and falls to
zero as the cell's output crosses; the 4 fC kicks read within 1.3 % of the largest sensitivity of
the 2 fC ones. The white current into the held node is 2.96 pA/rtHz on the edge (R1's 2 kohm) and
10.8 pA/rtHz while M13 holds it. The flicker part, carried as a slow delay density, integrates to
0.007 ps over 10 kHz to 40 MHz before the loop. With the DTC at 0.05 ps the worst total is the
oscillator (0.63 ps) and the three allocations. The model bench's block measurements took 1311 s of
ngspice CPU in this run, against 1460 s in the CI run; the DTC's decks add 25 s to what the
receiver's and the cells' old deck took.

The kick and noise decks alone, run by hand at ss and ff through model/measure.py's functions
(headers as the Makefile's corner_header writes them, the CI run's cells, 2026-12-25), passed
their checks and gave 0.30 and 0.14 ps rms an edge for both cells, with 58 and 54 s of CPU for the
kick deck; the model bench was not run at ss or ff.

![Phase noise by source at tt](phase_noise_tt.png)

What was not run: the oscillator's impulse sensitivity and tank noise at bands other than 7 and
vctrl other than 0.6 V (they are applied at all three frequencies); the feedback path's delay against
supply; the noise of the PFD, BBPD, div2, mmd and output buffer (allocations stand in for the last
three); the noise of each DTC cell's two inverters at their own nodes. The phase-noise plot is drawn
from the tt params.json of the CI rehearsal of f961524, whose model bench printed the figures of the
section "Results with the repaired pump, DTC and oscillator terms" (from the rehearsal of 57812ae)
to the digits shown.
