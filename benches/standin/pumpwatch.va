// Fine time steps while the pump switches, for runs whose maximum step is long
//
// The pump's charge a cycle comes from pulses of 150-400 ps whose edges move its source and
// cascode nodes. With a 200 ps maximum step the trapezoidal rule misplaces that charge by up to
// 2.3 fC a cycle (12 ps of phase at tt, against a 5 ps step); bounding the step to 2 ps while up
// or dn is above 20 mV, and for about 0.2 ns after on a 50 ps lag, brings it within 0.02 fC of
// the 5 ps result. The probe draws no current from up or dn.
`include "disciplines.vams"

module pumpwatch(up, dn, ref);
    inout up, dn, ref;
    electrical up, dn, ref, lag;
    parameter real fine = 2e-12;      // s, step while the pump switches
    parameter real tau = 50e-12;      // s, lag that keeps the step fine just after a pulse
    parameter real level = 0.02;      // V, above this up or dn counts as switching
    real drive;

    analog begin
        drive = max(V(up, ref), V(dn, ref));
        // V(lag) follows the larger of up and dn through a first-order lag
        I(lag) <+ V(lag) - drive + tau * ddt(V(lag));
        if (drive > level || V(lag) > level)
            $bound_step(fine);
    end
endmodule
