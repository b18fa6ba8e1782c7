// PLL control logic: sequencer, band search, LMS, accumulator, lock detector and registers.
//
// Three clock domains meet here. ref runs the sequencer, band search and lock detector, div
// runs the accumulator and LMS, and pclk runs the APB registers. Levels cross through two-flop
// synchronisers and words through the toggle handshake. The one crossing without a
// synchroniser is late, captured on the falling edge of ref inside lms.

`timescale 1ps / 1fs

module ctrl #(
    parameter logic [15:0] FRAC_RESET   = 16'd26214,
    parameter logic [14:0] GAIN_RESET   = 15'd23552,
    parameter int          LOCK_CYCLES  = 1024,
    parameter int          LOCK_TIMEOUT = 2500
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        bias_en,
    output logic        vco_en,
    output logic        pfd_en,
    output logic [1:0]  pre,
    output logic [3:0]  band,
    output logic [2:0]  icp,
    output logic [6:0]  code,
    output logic        mod,
    output logic        fcnt_en,
    output logic        fcnt_clr,
    input  logic [9:0]  fcnt_q,
    input  logic        late,
    output logic        locked,
    output logic        lol
);

    // resets
    logic ref_rst_n, div_rst_n, apb_rst_n;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));
    reset_sync apb_reset (.clk(pclk), .rst_n(rst_n && presetn), .rst_sync_n(apb_rst_n));

    // registers
    logic        en, relock, manual, gain_toggle, lms_en;
    logic [15:0] frac;
    logic [3:0]  band_sel;
    logic [2:0]  icp_reg, mu;
    logic [14:0] gain_preset;
    logic [28:0] status_ref, status_apb;
    logic [14:0] gain, gain_apb;
    logic        dtc_range, dtc_range_apb;

    regs #(.FRAC_RESET(FRAC_RESET), .GAIN_RESET(GAIN_RESET)) registers (
        .pclk, .rst_n(apb_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .en, .relock, .manual, .frac, .band_sel, .icp(icp_reg), .gain_preset, .gain_toggle, .mu, .lms_en,
        .ref_status(status_apb), .dtc_range(dtc_range_apb), .gain(gain_apb)
    );

    // control words into ref and div
    /* verilator lint_off UNUSEDSIGNAL */
    logic        ref_new, status_new, gain_new;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        en_ref, relock_ref, manual_ref;
    logic [3:0]  band_sel_ref;
    logic [15:0] frac_ref, frac_div;
    logic        lms_en_div, gain_toggle_div, gain_toggle_seen, new_div;
    logic [2:0]  mu_div;
    logic [14:0] preset_div;

    handshake #(.WIDTH(26), .RESET({3'b010, 4'd7, 3'd4, FRAC_RESET})) to_ref (
        .src_clk(pclk), .src_rst_n(apb_rst_n),
        .src_data({manual, relock, en, band_sel, icp_reg, frac}),
        .dst_clk(ref_clk), .dst_rst_n(ref_rst_n),
        .dst_data({manual_ref, relock_ref, en_ref, band_sel_ref, icp, frac_ref}),
        .dst_new(ref_new)
    );

    handshake #(.WIDTH(36), .RESET({1'b1, 3'd3, 1'b0, GAIN_RESET, FRAC_RESET})) to_div (
        .src_clk(pclk), .src_rst_n(apb_rst_n),
        .src_data({lms_en, mu, gain_toggle, gain_preset, frac}),
        .dst_clk(div_clk), .dst_rst_n(div_rst_n),
        .dst_data({lms_en_div, mu_div, gain_toggle_div, preset_div, frac_div}),
        .dst_new(new_div)
    );

    // sequencer, band search, lock detector
    logic        search_start, search_done, lock, moved, pfd_on, lock_fail, starting;
    logic [9:0]  c_band;
    logic [5:0]  step;
    logic [15:0] target;
    logic [1:0]  fails;
    logic [3:0]  seq_state;

    seq #(.LOCK_TIMEOUT(LOCK_TIMEOUT)) sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .en(en_ref), .relock(relock_ref), .manual(manual_ref), .frac(frac_ref),
        .search_start, .search_done, .c_band, .step, .target,
        .lock, .moved,
        .bias_en, .vco_en, .pfd_en, .pfd_on, .pre, .locked, .lol, .lock_fail, .fails, .starting, .state(seq_state)
    );

    bandsearch search (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .start(search_start), .manual(manual_ref), .band_sel(band_sel_ref), .target, .done(search_done),
        .band, .fcnt_en, .fcnt_clr, .fcnt_q, .c_band, .step
    );

    lockdet #(.LOCK_CYCLES(LOCK_CYCLES)) detector (
        .ref_clk, .ref_rst_n, .div_clk, .div_rst_n,
        .run(pfd_on), .lock, .moved
    );

    // accumulator and LMS
    logic        locked_div, starting_div, clip;
    logic [15:0] residue;

    // div stops with the oscillator, so DTC_RANGE is cleared on the way to the next lock, while div runs
    sync #(.WIDTH(2), .RESET(2'b01)) into_div (.clk(div_clk), .rst_n(div_rst_n), .d({locked, starting}),
                                              .q({locked_div, starting_div}));

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            gain_toggle_seen <= 1'b0;
        else if (new_div)
            gain_toggle_seen <= gain_toggle_div;
    end

    lms #(.GAIN_RESET(GAIN_RESET)) trim (
        .div_clk, .div_rst_n, .ref_clk, .ref_rst_n,
        .late, .run(locked_div && lms_en_div), .clear(starting_div), .mu(mu_div),
        .load(new_div && gain_toggle_div != gain_toggle_seen), .preset(preset_div),
        .residue, .clip, .gain, .dtc_range
    );

    accum #(.FRAC_RESET(FRAC_RESET), .GAIN_RESET(GAIN_RESET)) accumulator (
        .div(div_clk), .ref_clk, .rst_n(div_rst_n),
        .load(1'b1), .frac(frac_div), .gain, .code_offset(8'sd0),
        .mod, .code, .clip, .residue
    );

    // status back to pclk
    assign status_ref = {step, c_band, fails, seq_state, band, lock_fail, lol, locked};

    handshake #(.WIDTH(29), .RESET({6'd0, 10'd0, 2'd0, 4'd0, 4'd7, 3'd0})) status_to_apb (
        .src_clk(ref_clk), .src_rst_n(ref_rst_n), .src_data(status_ref),
        .dst_clk(pclk), .dst_rst_n(apb_rst_n), .dst_data(status_apb), .dst_new(status_new)
    );

    handshake #(.WIDTH(15), .RESET(GAIN_RESET)) gain_to_apb (
        .src_clk(div_clk), .src_rst_n(div_rst_n), .src_data(gain),
        .dst_clk(pclk), .dst_rst_n(apb_rst_n), .dst_data(gain_apb), .dst_new(gain_new)
    );

    sync range_to_apb (.clk(pclk), .rst_n(apb_rst_n), .d(dtc_range), .q(dtc_range_apb));

endmodule
