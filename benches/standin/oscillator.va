// Stand-in for the LC oscillator and div2: phase integrator with a fitted tuning polynomial and an
// output at ck2's rate
//
// The output rises at every second rising crossing of the oscillator (odd turns of its phase), as
// div2's ck2 does, and feeds the stand-in 14/15 divider's clock. Only the ck2 edge that ends a
// division sets div's time, so the time step lands just past a rising crossing only while last is
// high (the divider's last state). The other crossings are counted at the first time point past
// them: the maximum step (200 ps) is shorter than half a ck2 period (271 ps at 3.69 GHz), and
// the guard below keeps it so at any frequency.
`include "disciplines.vams"
`include "constants.vams"

module oscillator(vctrl, outp, outn, last, run, vssa);
    inout vctrl, outp, outn, last, run, vssa;
    electrical vctrl, outp, outn, last, run, vssa, phase;

    parameter real f0 = 3.6e9;        // Hz at v0, the oscillator's
    parameter real v0 = 0.6;
    parameter real k1 = 150e6;        // Hz/V
    parameter real k2 = 0.0;          // Hz/V^2
    parameter real k3 = 0.0;          // Hz/V^3
    parameter real amplitude = 0.4;   // V peak, each side
    parameter real vcm = 0.6;
    parameter real cvar = 0.2e-12;    // varactor load on vctrl
    parameter real rout = 50.0;
    parameter real lead = 1e-12;      // step lands this far past a crossing: 9 mV at 1.8 GHz, so a
                                      // step cut short by a vctrl change still lands past it
    parameter real vlast = 0.5;       // V, last is high above this

    real x, f, half, turns;

    analog begin
        x = V(vctrl, vssa) - v0;
        f = f0 + x * (k1 + x * (k2 + x * k3));
        // phase in oscillator turns; the trapezoidal rule integrates a ramp exactly
        // run is 0 V at the operating point, which holds the phase at 0 there
        I(phase) <+ ddt(V(phase)) - f * V(run, vssa) + 1e-12 * V(phase);
        // ck2 turns, whole at odd oscillator turns
        half = (V(phase) + 1) / 2;
        turns = half - floor(half);
        // at least one time point in each half of a ck2 period
        $bound_step(0.9 / max(f, 0.1 * f0));
        // the edge that ends a division: land one step just past it
        if (V(last, vssa) > vlast)
            $bound_step(2 * (1 - turns) / max(f, 0.1 * f0) + lead);
        I(vctrl, vssa) <+ ddt(cvar * V(vctrl, vssa));
        I(outp, vssa) <+ (V(outp, vssa) - vcm - amplitude * sin(`M_TWO_PI * half)) / rout;
        I(outn, vssa) <+ (V(outn, vssa) - vcm + amplitude * sin(`M_TWO_PI * half)) / rout;
    end
endmodule
