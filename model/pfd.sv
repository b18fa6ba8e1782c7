// Tristate phase-frequency detector: two flops and their reset
//
// refd sets the up flop and div the dn flop. Each flop drives its output with its state; a flop
// that does not hold (pfd.up_holds or pfd.dn_holds 0, a dynamic flop whose input precharges its
// output stage) drives its state AND its input, so its output falls when the input falls and
// rises again at the input's next rise while the flop is still set. The reset fires when both
// outputs are high together and clears both flops reset_delay later. A pump switch needs
// min_pulse to turn on, so an output reaches the pump min_pulse after it rises, if it is still
// high then, and a narrower pulse never does. The phase error div - refd of each reset (the last
// rises of the two outputs) is kept for the benches.

`timescale 1ps / 1fs

module pfd (
    input  logic refd,
    input  logic div_clk,
    input  logic en,
    output logic up,
    output logic dn,
    output real  error_s,
    output int   pairs
);

    real  reset_delay, min_pulse;
    logic up_holds, dn_holds;
    logic up_flop, dn_flop;      // the flops' states
    logic up_out, dn_out;        // what the flops drive, before the pump's turn-on
    real  up_set, dn_set;        // when each output last rose
    int   up_turn, dn_turn;      // each output's rises so far: only the last one reaches the pump

    initial begin
        reset_delay = rnm::get("pfd.reset_delay_s");
        min_pulse = rnm::get("pfd.min_pulse_s");
        up_holds = rnm::flag("pfd.up_holds");
        dn_holds = rnm::flag("pfd.dn_holds");
        {up_flop, dn_flop, up_out, dn_out, up, dn} = '0;
        up_turn = 0;
        dn_turn = 0;
        error_s = 0.0;
        pairs = 0;
    end

    always @(posedge refd) if (en) begin
        up_flop = 1'b1;
        outputs();
    end

    always @(posedge div_clk) if (en) begin
        dn_flop = 1'b1;
        outputs();
    end

    always @(negedge refd) outputs();
    always @(negedge div_clk) outputs();
    always @(negedge en) {up_flop, dn_flop, up_out, dn_out, up, dn} = '0;

    // each output: its flop's state, and its input where the flop does not hold
    task automatic outputs();
        logic up_now, dn_now, both_before;
        both_before = up_out && dn_out;
        up_now = up_flop && (up_holds || refd);
        dn_now = dn_flop && (dn_holds || div_clk);
        if (up_now && !up_out) begin
            up_set = rnm::now();
            up_turn++;
            reach_up(up_turn);
        end
        if (dn_now && !dn_out) begin
            dn_set = rnm::now();
            dn_turn++;
            reach_dn(dn_turn);
        end
        up_out = up_now;
        dn_out = dn_now;
        if (!up_out) up = 1'b0;
        if (!dn_out) dn = 1'b0;
        if (up_out && dn_out && !both_before) reset();
    endtask

    task automatic reach_up(int turn);
        fork begin
            #(min_pulse * 1e12);
            if (turn == up_turn) up = up_out;
        end join_none
    endtask

    task automatic reach_dn(int turn);
        fork begin
            #(min_pulse * 1e12);
            if (turn == dn_turn) dn = dn_out;
        end join_none
    endtask

    task automatic reset();
        error_s = dn_set - up_set;
        pairs++;
        fork begin
            #(reset_delay * 1e12);
            {up_flop, dn_flop, up_out, dn_out, up, dn} = '0;
        end join_none
    endtask

endmodule
