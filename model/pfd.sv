// Tristate phase-frequency detector
//
// refd sets up, div sets dn, and both clear reset_delay after the second of them. A pump switch
// needs min_pulse to turn on, so each output reaches the pump min_pulse after its flop sets and
// a narrower pulse never does. The phase error div - refd of each pair is kept for the benches.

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

    real reset_delay, min_pulse;
    logic up_flop, dn_flop;
    real  up_set, dn_set;

    initial begin
        reset_delay = rnm::get("pfd.reset_delay_s");
        min_pulse = rnm::get("pfd.min_pulse_s");
        {up_flop, dn_flop, up, dn} = '0;
        error_s = 0.0;
        pairs = 0;
    end

    always @(posedge refd) if (en && !up_flop) begin
        up_flop = 1'b1;
        up_set = rnm::now();
        fork begin #(min_pulse * 1e12) up = up_flop; end join_none
        clear();
    end

    always @(posedge div_clk) if (en && !dn_flop) begin
        dn_flop = 1'b1;
        dn_set = rnm::now();
        fork begin #(min_pulse * 1e12) dn = dn_flop; end join_none
        clear();
    end

    always @(negedge en) {up_flop, dn_flop, up, dn} = '0;

    task automatic clear();
        if (!(up_flop && dn_flop)) return;
        error_s = dn_set - up_set;
        pairs++;
        fork begin
            #(reset_delay * 1e12);
            {up_flop, dn_flop, up, dn} = '0;
        end join_none
    endtask

endmodule
