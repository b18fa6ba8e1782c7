// Stand-in for the LC oscillator: phase integrator with a fitted tuning polynomial
`include "disciplines.vams"
`include "constants.vams"

module oscillator(vctrl, outp, outn, run, vssa);
    inout vctrl, outp, outn, run, vssa;
    electrical vctrl, outp, outn, run, vssa, phase;

    parameter real f0 = 3.6e9;        // Hz at v0
    parameter real v0 = 0.6;
    parameter real k1 = 150e6;        // Hz/V
    parameter real k2 = 0.0;          // Hz/V^2
    parameter real k3 = 0.0;          // Hz/V^3
    parameter real amplitude = 0.4;   // V peak, each side
    parameter real vcm = 0.6;
    parameter real cvar = 0.2e-12;    // varactor load on vctrl
    parameter real rout = 50.0;
    parameter real lead = 1e-12;      // step lands this far past a crossing: 18 mV at 3.6 GHz, so a
                                      // step cut short by a vctrl change still lands past it

    real x, f, turns, next;

    analog begin
        x = V(vctrl, vssa) - v0;
        f = f0 + x * (k1 + x * (k2 + x * k3));
        // phase in turns; the trapezoidal rule integrates a ramp exactly
        // run is 0 V at the operating point, which holds the phase at 0 there
        I(phase) <+ ddt(V(phase)) - f * V(run, vssa) + 1e-12 * V(phase);
        turns = V(phase) - floor(V(phase));
        // land one step just past each crossing, for the bridge that digitises the output
        next = (turns < 0.5) ? 0.5 : 1.0;
        $bound_step((next - turns) / f + lead);
        I(vctrl, vssa) <+ ddt(cvar * V(vctrl, vssa));
        I(outp, vssa) <+ (V(outp, vssa) - vcm - amplitude * sin(`M_TWO_PI * V(phase))) / rout;
        I(outn, vssa) <+ (V(outn, vssa) - vcm + amplitude * sin(`M_TWO_PI * V(phase))) / rout;
    end
endmodule
