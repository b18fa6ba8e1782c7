// 14/15 multi-modulus divider of three TSPC 2/3 cells
//
// The ck2 edge that raises div reads mod and starts a division of 14 + mod ck2 periods; div is
// high for the first four. div follows its ck2 edge by div.delay_s (through the cells and buffers).

`timescale 1ps / 1fs

module mmd (
    input  logic ck2,
    input  logic mod,
    output logic div_clk
);

    localparam int HIGH = 4;

    real delay;
    int count = 0;
    int length = 14;

    initial begin
        delay = rnm::get("div.delay_s");
        div_clk = 1'b0;
    end

    always @(posedge ck2) begin
        if (count == 0) begin
            assert (!$isunknown(mod)) else $error("mmd: unknown mod");
            length = 14 + int'(mod);
            fork begin #(delay * 1e12) div_clk = 1'b1; end join_none
        end else if (count == HIGH) begin
            fork begin #(delay * 1e12) div_clk = 1'b0; end join_none
        end
        count = (count + 1) % length;
    end

endmodule
