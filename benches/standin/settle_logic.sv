// Logic of the settling run: the accumulator and the phase-step trigger
//
// The stand-in dividers run in XSPICE (d_tff and a d_state machine), whose events roll back with
// ngspice's time steps; this model sees only the 125 MHz edges of div and refd.
`timescale 1ps / 1fs

module settle_logic #(
    parameter int  FRAC = 26214,
    parameter int  GAIN = 23552,
    parameter int  STEP_CODES = 4,
    parameter real WINDOW = 18.0,         // ps, inside the 20 ps of the figure
    parameter real HOLD = 1050.0e3,       // ps, a little over the 1 us of the figure
    parameter real RESPONSE = 800.0e3,    // ps kept after the step
    parameter real LATEST = 5000.0e3,     // ps; no step by then ends the run
    parameter real START = 0.0            // ps, no pair counts before the loop closes
) (
    input  logic       div_in,
    input  logic       ref_in,
    input  logic       refd_in,
    output logic       mod,
    output logic [6:0] code_n,
    output logic       stepped,
    output logic       done
);

    logic       rst_n = 1'b1;
    logic       clip;
    logic [6:0] code;
    logic [15:0] residue;
    logic signed [7:0] offset = 8'sd0;

    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    accum #(.FRAC_RESET(16'(FRAC)), .GAIN_RESET(15'(GAIN))) accumulator (
        .div(div_in), .ref_clk(ref_in), .rst_n(rst_n), .load(1'b0), .frac(16'd0), .gain(15'd0),
        .code_offset(offset), .mod(mod), .code(code), .clip(clip), .residue(residue));

    // inverting kit cells drive the code pins
    assign code_n = ~code;

    // pair each refd edge with the div edge within half a reference period of it
    real last_refd = -1.0e9, last_div = -1.0e9, last_bad = 0.0, error, stepped_at;
    logic paired_refd = 1'b1, paired_div = 1'b1;

    int pairs = 0;

    // a progress line in the simulator's log every 25 reference cycles
    task automatic judge(input real difference);
        if ($realtime > START && (difference > WINDOW || difference < -WINDOW))
            last_bad = $realtime;
        pairs = pairs + 1;
        if (pairs % 25 == 0)
            $display("settle_logic: %0.1f ns, phase error %0.1f ps", $realtime / 1000.0, difference);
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
        stepped = 1'b0;
        done = 1'b0;
        #(START) last_bad = $realtime;
    end

    // the step enters on a div edge, so it moves the code of one whole division on
    always @(posedge div_in) begin
        if (!stepped && !done && $realtime - last_bad > HOLD && $realtime > START) begin
            offset <= 8'(STEP_CODES);
            stepped <= 1'b1;
            stepped_at = $realtime;
        end
        if (stepped && $realtime - stepped_at > RESPONSE)
            done <= 1'b1;
        if (!stepped && $realtime > LATEST)
            done <= 1'b1;
    end

endmodule
