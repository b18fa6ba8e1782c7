// Accumulator run for the tests: prints one line a div edge
// Each cycle as in lock: ref rises, div follows 1 ns later, ref falls 3 ns after div. The line
// gives mod, the code after ref falls, clip, the residue, and the code just before ref falls.
`timescale 1ps / 1fs

module loop_accum_tb;
    parameter int FRAC = 32768;
    parameter int GAIN = 23552;
    parameter int OFFSET = 0;
    parameter int CYCLES = 16;

    logic div = 1'b0;
    logic ref_clk = 1'b0;
    logic [6:0] code_before;
    logic rst_n = 1'b1;
    logic mod, clip;
    logic [6:0] code;
    logic [15:0] residue;

    accum #(.FRAC_RESET(16'(FRAC)), .GAIN_RESET(15'(GAIN))) dut (
        .div(div), .ref_clk(ref_clk), .rst_n(rst_n), .load(1'b0), .frac(16'd0), .gain(15'd0),
        .code_offset(8'(OFFSET)), .mod(mod), .code(code), .clip(clip), .residue(residue));

    initial begin
        #100 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (CYCLES) begin
            #3000 ref_clk = 1'b1;
            #1000 div = 1'b1;
            #2900 code_before = code;
            #100 ref_clk = 1'b0;
            #1000 div = 1'b0;
            $display("edge %0d %0d %0d %0d %0d", mod, code, clip, residue, code_before);
        end
        $finish;
    end
endmodule
