// 14/15 multi-modulus divider of three TSPC 2/3 cells
//
// The ck2 edge that raises div reads mod and starts a division of 14 + mod ck2 periods. div
// follows that edge by div.delay_s (through the cells and buffers) and falls div.high_s after it
// rose (about one ck2 period in the cells).

`timescale 1ps / 1fs

module mmd (
    input  logic ck2,
    input  logic mod,
    output logic div_clk
);

    real delay, high;
    int count = 0;
    int length = 14;

    initial begin
        delay = rnm::get("div.delay_s");
        high = rnm::get("div.high_s");
        if (!(high > 0.0)) $fatal(1, "mmd: div.high_s is %g s", high);
        div_clk = 1'b0;
    end

    always @(posedge ck2) begin
        if (count == 0) begin
            assert (!$isunknown(mod)) else $error("mmd: unknown mod");
            length = 14 + int'(mod);
            fork begin
                #(delay * 1e12) div_clk = 1'b1;
                #(high * 1e12) div_clk = 1'b0;
            end join_none
        end
        count = (count + 1) % length;
    end

endmodule
