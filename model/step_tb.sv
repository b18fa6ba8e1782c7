// Testbench of the phase step: the accumulator alone drives the models, started in lock
//
// The oscillator runs at +band with the filter at +lf_start_v; the PFD stays off for the first
// ALIGN reference cycles, after which the reference is moved once so that refd meets div, and
// the PFD turns on. +ref_step_s and +ref_step_cycle (counted from the reference's first edge)
// then step it. One line a reference cycle goes to +records=PATH: the PFD's div - refd error.

`timescale 1ps / 1fs

module step_tb;

    localparam int ALIGN = 6;

    logic       rst_n = 1'b1, pfd_en = 1'b0, mod, clip;
    logic [6:0] code;
    logic [15:0] residue;
    logic [3:0] band;
    logic [2:0] icp;
    logic       ref_clk, div_clk, late;
    logic [9:0] fcnt_q;
    real        vctrl, phase_err_s;
    int         frac = 26214, gain = 23552, band_word = 7, icp_word = 4, cycles = 400, records = 0;

    assign band = 4'(band_word);
    assign icp = 3'(icp_word);

    rudnel_analog analog (.bias_en(1'b1), .vco_en(1'b1), .pfd_en, .pre(2'd0), .band, .icp, .code, .mod,
                          .fcnt_en(1'b0), .fcnt_clr(1'b0), .ref_clk, .div_clk, .late, .fcnt_q, .vctrl, .phase_err_s);

    accum #(.READ_AT_EDGE(1'b1)) core (.div(div_clk), .ref_clk, .rst_n, .load(1'b1), .frac(16'(frac)),
                                       .gain(15'(gain)), .code_offset(8'sd0), .mod, .code, .clip, .residue);

    real refd_rise = -1.0, div_rise = -1.0;
    int  cycle = 0;

    always @(posedge analog.refd) refd_rise = rnm::now();
    always @(posedge div_clk) div_rise = rnm::now();

    initial begin
        string path;
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("gain=%d", gain));
        void'($value$plusargs("band=%d", band_word));
        void'($value$plusargs("icp=%d", icp_word));
        void'($value$plusargs("cycles=%d", cycles));
        if (!$value$plusargs("records=%s", path)) $fatal(1, "step_tb: no +records=PATH");
        records = $fopen(path, "w");
        $fdisplay(records, "cycle time_s error_s vctrl_v code");
        // a reset edge, which two-state flops need
        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
    end

    // count reference cycles on the falling edge, where the pair of the cycle is complete
    always @(negedge ref_clk) begin
        cycle++;
        if (cycle == ALIGN) begin
            real lag;
            // div - refd of this cycle, wrapped into half a period either side; the next edges
            // move by it, which keeps them after this falling edge and skips none
            lag = div_rise - refd_rise;
            lag = lag - 8e-9 * $floor(lag / 8e-9 + 0.5);
            analog.source.offset = -lag;
        end
        if (cycle == ALIGN + 1) pfd_en = 1'b1;
        if (cycle > ALIGN + 1) begin
            $fdisplay(records, "%0d %.12e %.6e %.6f %0d", cycle - ALIGN - 2, rnm::now(), phase_err_s, vctrl, code);
            if (cycle - ALIGN - 2 >= cycles - 1) begin
                $fclose(records);
                $finish;
            end
        end
    end

endmodule
