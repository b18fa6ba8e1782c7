// Logic of the ten transistor cycles: the accumulator alone, on inverting kit drivers
`timescale 1ps / 1fs

module lock_logic #(
    parameter int FRAC = 26214,
    parameter int GAIN = 23552
) (
    input  logic       div_in,
    input  logic       ref_in,
    output logic       mod_n,
    output logic [6:0] code_n
);

    logic       rst_n = 1'b1;
    logic       mod, clip;
    logic [6:0] code;
    logic [15:0] residue;

    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    accum #(.FRAC_RESET(16'(FRAC)), .GAIN_RESET(15'(GAIN))) accumulator (
        .div(div_in), .ref_clk(ref_in), .rst_n(rst_n), .load(1'b0), .frac(16'd0), .gain(15'd0),
        .code_offset(8'sd0), .mod(mod), .code(code), .clip(clip), .residue(residue));

    assign mod_n = ~mod;
    assign code_n = ~code;

endmodule
