// Logic of the stand-in runs: the accumulator, and the settled test that ends the run (or moves the
// reference to its stepped pulses and ends the run STEP_AFTER div edges later)
//
// The stand-in 14/15 divider runs in XSPICE (a d_state machine), whose events roll back with
// ngspice's time steps; this model sees only the 125 MHz edges of div, ref and refd.
`timescale 1ps / 1fs

module settle_logic #(
    parameter int  FRAC = 26214,
    parameter int  GAIN = 23552,
    parameter real WINDOW = 18.0,         // ps, inside the 20 ps of the figure
    parameter real HOLD = 1050.0e3,       // ps, a little over the 1 us of the figure
    parameter real LATEST = 5000.0e3,     // ps; the run ends here whatever the error
    parameter real START = 0.0,           // ps, no pair counts before the loop closes
    parameter int  STEP_AFTER = 0         // div edges run after the reference step; 0: no step
) (
    input  logic       div_in,
    input  logic       ref_in,
    input  logic       refd_in,
    output logic       mod,
    output logic [6:0] code_n,
    output logic       done,
    output logic       step
);

    logic       rst_n = 1'b1;
    logic       clip;
    logic [6:0] code;
    logic [15:0] residue;

    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    accum #(.FRAC_RESET(16'(FRAC)), .GAIN_RESET(15'(GAIN))) accumulator (
        .div(div_in), .ref_clk(ref_in), .rst_n(rst_n), .load(1'b0), .frac(16'd0), .gain(15'd0),
        .code_offset(8'sd0), .mod(mod), .code(code), .clip(clip), .residue(residue));

    // inverting kit cells drive the code pins
    assign code_n = ~code;

    // each code as it moves to the pins, for the bench's cycle list
    always @(negedge ref_in)
        if ($realtime > START)
            $display("settle_logic: code %0d at %0.1f ps", accumulator.code_div, $realtime);

    // pair each refd edge with the div edge within half a reference period of it
    real last_refd = -1.0e9, last_div = -1.0e9, last_bad = 0.0;
    logic paired_refd = 1'b1, paired_div = 1'b1;

    task automatic judge(input real difference);
        if ($realtime > START && (difference > WINDOW || difference < -WINDOW))
            last_bad = $realtime;
    endtask

    always @(posedge refd_in) begin
        last_refd = $realtime;
        paired_refd = 1'b0;
        if (!paired_div && last_refd - last_div < 4000.0) begin
            judge(last_div - last_refd);
            paired_refd = 1'b1;
            paired_div = 1'b1;
        end
    end

    always @(posedge div_in) begin
        last_div = $realtime;
        paired_div = 1'b0;
        if (!paired_refd && last_div - last_refd < 4000.0) begin
            judge(last_div - last_refd);
            paired_refd = 1'b1;
            paired_div = 1'b1;
        end
    end

    initial begin
        done = 1'b0;
        step = 1'b0;
        #(START) last_bad = $realtime;
    end

    // held: the error has stayed within WINDOW for HOLD; with a step, the source moves to the stepped
    // pulses at the next rising edge of refd and the run ends STEP_AFTER div edges later. The step
    // changes at an input's event where ngspice already takes picosecond steps (the pump's and
    // the edges' probes): an output changed where ngspice takes long steps (2 ns after a falling
    // ref edge, timed here or at a ck2 edge) made it back up 42-50 ps under the Verilog side at
    // ss. At refd's rise the plain pulse has been high for at least 0.17 ns and the stepped one,
    // 0.1 ns later, is at 1.05 V or more (the pad's 200 ps edges, the receiver's 90 ps and the
    // DTC's 85 ps at the least), so the pad dips by at most 0.15 V on its high level for the one
    // cycle; that cycle's falling edge and every edge after it are the stepped ones
    logic held = 1'b0;
    int after_step = 0;
    always @(posedge div_in) begin
        if ($realtime > START && !held && $realtime - last_bad > HOLD)
            held = 1'b1;
        if ($realtime > START && !held && $realtime > LATEST)
            done <= 1'b1;
        else if (held && STEP_AFTER == 0)
            done <= 1'b1;
        if (step) begin
            after_step = after_step + 1;
            if (after_step >= STEP_AFTER)
                done <= 1'b1;
        end
    end

    always @(posedge refd_in)
        if (held && STEP_AFTER > 0 && !step) begin
            step = 1'b1;
            $display("settle_logic: reference step at %0.1f ps", $realtime);
        end

endmodule
