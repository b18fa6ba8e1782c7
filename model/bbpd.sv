// Bang-bang phase detector: a sense-amplifier flop that samples div on refd
//
// The flop samples div's level at refd + offset_s. late_when_div_late (measured on the circuit)
// gives the output's sense: 1, late = 1 when div rose after that instant; 0, late = 1 when div
// rose first. Within window_s of div's rising edge the flop decides at random. The SR latch
// holds late until the next decision, which settles RESOLVE after refd, well ahead of the
// logic's capture on the falling ref edge.

`timescale 1ps / 1fs

module bbpd #(
    parameter real RESOLVE = 200e-12
) (
    input  logic refd,
    input  logic div_clk,
    output logic late
);

    real offset, window;
    logic div_late_high;
    real div_rise = -1.0, div_fall = -1.0, previous_rise = -1.0;
    int unsigned seed = 1;

    initial begin
        offset = rnm::get("bbpd.offset_s");
        window = rnm::get("bbpd.window_s");
        div_late_high = rnm::flag("bbpd.late_when_div_late");
        if (RESOLVE <= offset + window) $fatal(1, "bbpd: offset and window reach past the decision");
        void'($value$plusargs("seed=%d", seed));
        late = 1'b0;
    end

    always @(posedge div_clk) begin
        previous_rise = div_rise;
        div_rise = rnm::now();
    end
    always @(negedge div_clk) div_fall = rnm::now();

    always @(posedge refd) fork
        automatic real sample = rnm::now() + offset;
        begin
            real rise;
            logic div_first;
            #(RESOLVE * 1e12);
            // the rise that precedes the sampling instant, unless a later one fell inside the window
            rise = (div_rise > sample + window / 2 && previous_rise >= 0.0) ? previous_rise : div_rise;
            if (rise >= 0.0 && (sample - rise) < window / 2 && (rise - sample) < window / 2)
                div_first = $urandom(seed) % 2 == 1;
            else
                div_first = rise >= 0.0 && rise <= sample && (div_fall < rise || div_fall > sample);
            late = div_late_high ? !div_first : div_first;
            seed = seed * 1103515245 + 12345;
        end
    join_none

endmodule
