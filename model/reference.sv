// Reference crystal, 125 MHz: start phase, one phase step and an alignment offset
//
// Edge k rises at start + k T - offset, and from cycle step_cycle on every rise comes step
// earlier, as a reference that jumps ahead. The benches set offset once before the loop closes.

`timescale 1ps / 1fs

module reference #(
    parameter real PERIOD = 8e-9
) (
    output logic ref_in
);

    real start_s = 1e-9;   // +ref_start_s
    real step_s = 0.0;     // +ref_step_s
    int  step_cycle = -1;  // +ref_step_cycle, none by default
    real offset = 0.0;     // written by a bench, before the PFD is on

    initial begin
        real rise;
        void'($value$plusargs("ref_start_s=%f", start_s));
        void'($value$plusargs("ref_step_s=%f", step_s));
        void'($value$plusargs("ref_step_cycle=%d", step_cycle));
        ref_in = 1'b0;
        for (int cycle = 0; ; cycle++) begin
            rise = start_s + cycle * PERIOD - offset - ((step_cycle >= 0 && cycle >= step_cycle) ? step_s : 0.0);
            if (rise > rnm::now()) #((rise - rnm::now()) * 1e12);
            ref_in = 1'b1;
            #(PERIOD / 2 * 1e12);
            ref_in = 1'b0;
        end
    end

endmodule
