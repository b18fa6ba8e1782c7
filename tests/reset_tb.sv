// Reset test: every output of ctrl must be 0 or 1 in reset and after it, with the div clock
// still and running, and every register must read back without unknown bits.

`timescale 1ps / 1fs

module reset_tb;

    logic ref_clk = 1'b0, div_clk = 1'b0, pclk = 1'b0;
    logic rst_n, presetn;       // unknown until the reset edge
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = '0;
    logic [31:0] pwdata = '0;
    logic [9:0] fcnt_q = '0;
    logic late = 1'b0;
    logic div_running = 1'b0;

    logic [31:0] prdata;
    logic pready, pslverr, bias_en, vco_en, pfd_en, mod, fcnt_en, fcnt_clr, locked, lol;
    logic [1:0] pre;
    logic [3:0] band;
    logic [2:0] icp;
    logic [6:0] code;

    ctrl dut (.*);

    always #4000 ref_clk = ~ref_clk;
    always #10000 pclk = ~pclk;
    always #3900 if (div_running) div_clk = ~div_clk;

    int unknowns = 0;

    // one count per output bit that is X or Z
    task automatic check(input string when);
        logic [63:0] outputs;
        outputs = {prdata, pready, pslverr, bias_en, vco_en, pfd_en, pre, band, icp, code, mod,
                   fcnt_en, fcnt_clr, locked, lol};
        for (int i = 0; i < 64; i++) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("unknown output bit %0d %s", i, when);
            end
        end
    endtask

    task automatic read(input logic [7:0] address);
        @(posedge pclk);
        paddr <= address;
        psel  <= 1'b1;
        @(posedge pclk);
        penable <= 1'b1;
        #1000;
        check($sformatf("reading 0x%02h", address));
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    initial begin
        #100;
        rst_n   = 1'b0;
        presetn = 1'b0;
        #900;
        check("at the start of reset");
        #200000;
        check("in reset");

        rst_n   = 1'b1;
        presetn = 1'b1;
        #500000;
        check("after reset, div still");

        div_running = 1'b1;
        #500000;
        check("after reset, div running");

        for (int address = 0; address <= 8'h1c; address += 4)
            read(8'(address));

        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
