// Time-step landing on a threshold crossing, for the bridges that digitise refd and div
//
// XSPICE's adc_bridge reports an edge at the first time point past the threshold, so an edge is
// known only to a time step (about 20 ps near the PFD's edges). This probe draws no current from
// its node; it bounds each step to half the time the node needs, at its present slope, to reach
// the threshold, so a time point lands within floor_step past each rising crossing.
`include "disciplines.vams"

module landing(a, ref);
    inout a, ref;
    electrical a, ref, slope;
    parameter real vth = 0.6;              // V, the bridge's threshold
    parameter real floor_step = 1e-12;     // s, the finest step it asks for
    parameter real horizon = 200e-12;      // s, farther crossings are left to the simulator
    real gap, rate;

    analog begin
        // V(slope) is dV(a)/dt in volts a picosecond, on an internal node
        I(slope) <+ V(slope) - 1e-12 * ddt(V(a, ref));
        gap = vth - V(a, ref);
        rate = V(slope) * 1e12;
        // rising towards the threshold and due within the horizon
        if (gap > 0 && rate > 0 && gap / rate < horizon)
            $bound_step(max(0.5 * gap / rate, floor_step));
    end
endmodule
