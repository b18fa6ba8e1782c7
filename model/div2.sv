// CML divide-by-2 and its CMOS converter: ck2 toggles on each rising oscillator edge

`timescale 1ps / 1fs

module div2 (
    input  logic osc,
    output logic ck2
);

    real delay;
    logic state = 1'b0;

    initial begin
        delay = rnm::get("div2.delay_s");
        ck2 = 1'b0;
    end

    always @(posedge osc) begin
        state = !state;
        fork
            automatic logic level = state;
            begin #(delay * 1e12) ck2 = level; end
        join_none
    end

endmodule
