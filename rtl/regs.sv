// APB3 register block, no wait states.
//
// A write is checked against its register's legal values first, and a refused write answers
// PSLVERR and changes nothing. Status arrives from the ref and div domains by handshake, so a read
// can lag the logic by a few cycles of the slower clock.

`timescale 1ps / 1fs

module regs #(
    parameter logic [15:0] FRAC_RESET = 16'd26214,
    parameter logic [14:0] GAIN_RESET = 15'd23552,
    parameter logic [15:0] FRAC_MIN   = 16'd2621,
    parameter logic [15:0] FRAC_MAX   = 16'd49807
) (
    input  logic        pclk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control words
    output logic        en,
    output logic        relock,
    output logic        manual,
    output logic [15:0] frac,
    output logic [3:0]  band_sel,
    output logic [2:0]  icp,
    output logic [14:0] gain_preset,
    output logic        gain_toggle,    // flips on every DTC_GAIN write
    output logic [2:0]  mu,
    output logic        lms_en,

    // status, already in the pclk domain
    input  logic [28:0] ref_status,     // {step, c_band, fails, state, band, lock_fail, lol, locked}
    input  logic        dtc_range,
    input  logic [14:0] gain
);

    localparam logic [7:0] CTRL     = 8'h00;
    localparam logic [7:0] FRAC     = 8'h04;
    localparam logic [7:0] BAND     = 8'h08;
    localparam logic [7:0] ICP      = 8'h0c;
    localparam logic [7:0] DTC_GAIN = 8'h10;
    localparam logic [7:0] LMS      = 8'h14;
    localparam logic [7:0] STATUS   = 8'h18;

    logic locked, lol, lock_fail;
    logic [3:0] band;
    logic [3:0] state;
    logic [1:0] fails;
    logic [9:0] c_band;
    logic [5:0] step;
    logic access, legal, known;

    assign {step, c_band, fails, state, band, lock_fail, lol, locked} = ref_status;

    assign access = psel && penable;
    assign pready = 1'b1;

    // address and value checks
    assign known = paddr[7:5] == 3'd0 && paddr[1:0] == 2'd0 && paddr[4:2] != 3'd7;
    assign legal = (paddr == CTRL)     ? pwdata[31:3] == '0
                 : (paddr == FRAC)     ? pwdata[31:16] == '0 && pwdata[15:0] >= FRAC_MIN && pwdata[15:0] <= FRAC_MAX
                 : (paddr == BAND)     ? pwdata[31:4] == '0
                 : (paddr == ICP)      ? pwdata[31:3] == '0
                 : (paddr == DTC_GAIN) ? pwdata[31:15] == '0
                 : (paddr == LMS)      ? pwdata[31:4] == '0
                 : 1'b0;

    assign pslverr = access && (pwrite ? !legal : !known);

    // writes
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            en          <= 1'b0;
            relock      <= 1'b1;
            manual      <= 1'b0;
            frac        <= FRAC_RESET;
            band_sel    <= 4'd7;
            icp         <= 3'd4;
            gain_preset <= GAIN_RESET;
            gain_toggle <= 1'b0;
            mu          <= 3'd3;
            lms_en      <= 1'b1;
        end else if (access && pwrite && legal) begin
            case (paddr)
                CTRL:     {manual, relock, en} <= pwdata[2:0];
                FRAC:     frac <= pwdata[15:0];
                BAND:     band_sel <= pwdata[3:0];
                ICP:      icp <= pwdata[2:0];
                DTC_GAIN: begin
                    gain_preset <= pwdata[14:0];
                    gain_toggle <= ~gain_toggle;
                end
                LMS:      {lms_en, mu} <= pwdata[3:0];
                default: ;
            endcase
        end
    end

    // reads
    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                CTRL:     prdata = {29'd0, manual, relock, en};
                FRAC:     prdata = {16'd0, frac};
                BAND:     prdata = {8'd0, step, c_band, band, band_sel};
                ICP:      prdata = {29'd0, icp};
                DTC_GAIN: prdata = {17'd0, gain};
                LMS:      prdata = {28'd0, lms_en, mu};
                STATUS:   prdata = {22'd0, fails, state, lock_fail, dtc_range && en, lol, locked};
                default:  prdata = '0;
            endcase
        end
    end

endmodule
