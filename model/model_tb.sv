// Testbench of the model runs: a cold start at one fraction word, with records for the runner
//
// +frac=F (16-bit word), +stop_s=T, +records=PATH (one line a reference cycle),
// +edges=PATH with +edges_from_s=T (ck2 rising edges from then on, for the spur).

`timescale 1ps / 1fs

module model_tb;

    logic        pclk = 1'b0, presetn = 1'b1, rst_n = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr, locked, lol;
    int          failures;

    rudnel_model dut (.pclk, .presetn, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
                      .pslverr, .locked, .lol, .failures);

    // APB clock, 50 MHz
    always #10000 pclk = !pclk;

    // driven on the falling pclk edge, so the registers sample settled signals
    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(negedge pclk);
        {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, address, data};
        @(negedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        if (pslverr) $fatal(1, "model_tb: write of %h to %h refused", data, address);
        @(negedge pclk);
        {psel, penable, pwrite} = '0;
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        @(negedge pclk);
        {psel, penable, pwrite, paddr} = {1'b1, 1'b0, 1'b0, address};
        @(negedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        while (!pready) @(posedge pclk);
        data = prdata;
        @(negedge pclk);
        {psel, penable} = '0;
    endtask

    int  records = 0, edges = 0;
    real stop_s = 30e-6, edges_from_s = 1.0;
    int  frac = 26214;

    initial begin
        string path;
        logic [31:0] readback;
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("stop_s=%f", stop_s));
        if ($value$plusargs("records=%s", path)) records = $fopen(path, "w");
        if ($value$plusargs("edges=%s", path)) begin
            edges = $fopen(path, "w");
            if (!$value$plusargs("edges_from_s=%f", edges_from_s)) $fatal(1, "model_tb: +edges needs +edges_from_s");
        end
        if (records != 0) $fdisplay(records, "time_s out_cycles vctrl_v band code locked error_s pairs gain_codes");

        // reset from 1 ns to 100 ns (an edge, which two-state flops need), then the fraction and the enable
        #1000 {presetn, rst_n} = 2'b00;
        #99000;
        {presetn, rst_n} = 2'b11;

        // the register block leaves reset through its own synchroniser
        repeat (4) @(posedge pclk);
        write(8'h04, frac);
        read(8'h04, readback);
        if (readback[15:0] != frac[15:0]) $fatal(1, "model_tb: FRAC reads %0d after writing %0d", readback[15:0], frac);
        write(8'h00, 32'h3);
        #((stop_s - rnm::now()) * 1e12);
        if (records != 0) $fclose(records);
        if (edges != 0) $fclose(edges);
        $display("model_tb: frac %0d, %0.3f us, locked %0d, lol %0d, failures %0d", frac, stop_s * 1e6, locked, lol,
                 failures);
        $finish;
    end

    always @(posedge dut.analog.ref_clk) if (records != 0)
        $fdisplay(records, "%.12e %.9f %.6f %0d %0d %0d %.6e %0d %.5f", rnm::now(), dut.analog.out_phase(rnm::now()),
                  dut.vctrl, dut.band, dut.code, locked, dut.phase_err_s, dut.analog.pairs,
                  real'(dut.logic_core.gain) / 256.0);

    always @(posedge dut.analog.ck2) if (edges != 0 && rnm::now() >= edges_from_s)
        $fdisplay(edges, "%.15e", rnm::now());

endmodule
