# Cost of the all-transistor settle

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
30 minutes a corner, so it is not the lock run. The two-run method serves: the settling run
(oscillator and dividers stood in by a Verilog-A phase integrator and Icarus dividers fitted to
their transistor runs at the corner, every other block on transistors) carries lock_settle, and
the ten cycles with every block on transistors, started in lock, carry lock_count and
lock_correct. The stand-in settling run, with its 2 ps steps while the pump switches, cost 382,
418 and 391 CPU seconds a simulated microsecond at tt, ss and ff in the .ci/run rehearsal of
2026-12-22 (the loop bench prints cpu_settle_s at every corner). The 200 ns run above predates
the div output buffers added to the mmd; it was not repeated.
