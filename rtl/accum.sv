// First-order fractional accumulator and centred DTC code, clocked by div
//
// Pairing of residue and reference edge. Let c(k) and r(k) be the carry and residue
// registered at div edge E(k). The 14/15 divider reads mod at the ck2 edge that raises div,
// before the new carry arrives, so the division from E(k) to E(k+1) lasts 14 + c(k-1) ck2
// periods. Summing the divisions, E(k+1) = E(0) + (k+1) Tref + const - r(k-1) Tout: the div
// edge that ends the division now running comes r(k-1) Tout early. The PFD compares it with
// the next reference edge after E(k), so the code during that division must be
// 64 + g (1/2 - r(k-1)), taken at E(k) from the residue register before it updates.
// A divider that reads mod after the div edge (READ_AT_EDGE = 0) uses c(k) instead, and the
// code then comes from r(k).
//
// The DTC must see its code change only while ref is low: a load switched onto its node while
// the node is high can pull it through the sense threshold and put a second edge on refd. The
// code registered at E(k) therefore reaches the pins through a register on the falling edge
// of ref, which in lock comes 4 ns - D after ref rises (D the DTC's delay), after E(k) and 4 ns
// before the reference edge that the code delays. The path from the div register to that one is
// a timed path with no logic, like the capture of late. The product behind the code is formed
// over the two divisions before E(k), its halves registered at E(k-1).

`timescale 1ps / 1fs

module accum #(
    parameter logic [15:0] FRAC_RESET = 16'd26214,   // 1.8 GHz output
    parameter logic [14:0] GAIN_RESET = 15'd23552,   // 92.0 codes a period
    parameter bit READ_AT_EDGE = 1'b1                  // as the mmd reads mod
) (
    input  logic              div,
    input  logic              ref_clk,      // the reference from rx: its falling edge moves the code
    input  logic              rst_n,
    input  logic              load,         // take frac and gain on the next div edge
    input  logic [15:0]       frac,
    input  logic [14:0]       gain,         // 7 integer, 8 fractional bits
    input  logic signed [7:0] code_offset,  // added before the clip
    output logic              mod,
    output logic [6:0]        code,
    output logic              clip,
    output logic [15:0]       residue
);

    // the partial products after reset, from the reset gain and the first residue
    localparam logic [15:0] RESIDUE_RESET = READ_AT_EDGE ? 16'd0 : FRAC_RESET;
    localparam logic [22:0] HIGH_RESET = GAIN_RESET * RESIDUE_RESET[15:8];
    localparam logic [22:0] LOW_RESET  = GAIN_RESET * RESIDUE_RESET[7:0];

    logic [15:0] frac_q, frac_next;
    logic [14:0] gain_q, gain_next;
    logic [15:0] acc_next;
    logic        carry;
    logic [15:0]        lead;               // residue + frac_q, kept in step with them
    logic [15:0]        used_next;          // the residue that the next edge's code uses
    logic [22:0]        high, high_next;    // gain x residue[15:8]
    logic [22:0]        low, low_next;      // gain x residue[7:0]
    logic signed [32:0] product;            // gain x (32768 - residue) + 2^23 + 2^30, in 2^-24 of a code
    logic signed [9:0]  code_raw;
    logic [6:0]         code_next;
    logic               clip_next;
    logic [6:0]         code_div;           // the code of the next reference edge, in the div domain

    assign {carry, acc_next} = {1'b0, residue} + {1'b0, frac_q};

    // The multiply is spread over two divisions at no cost in latency: each edge registers the
    // partial products of the gain and the residue that the next edge's code will use. That
    // residue is lead, a register, so the partial products start from registers too.
    assign frac_next = load ? frac : frac_q;
    assign gain_next = load ? gain : gain_q;
    assign used_next = READ_AT_EDGE ? lead : lead + frac_next;
    assign high_next = gain_next * used_next[15:8];
    assign low_next  = gain_next * used_next[7:0];

    // 2^23 rounds half up and 2^30 centres the code on 64
    assign product  = $signed({3'd0, gain_q, 15'd0}) - $signed({2'd0, high, 8'd0}) - $signed({10'd0, low})
                    + 33'sd1082130432;
    assign code_raw = 10'(product >>> 24) + 10'(code_offset);

    assign clip_next = (code_raw < 0) || (code_raw > 127);
    assign code_next = (code_raw < 0) ? 7'd0 : (code_raw > 127) ? 7'd127 : code_raw[6:0];

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            frac_q   <= FRAC_RESET;
            gain_q   <= GAIN_RESET;
            residue  <= 16'd0;
            lead     <= FRAC_RESET;
            high     <= HIGH_RESET;
            low      <= LOW_RESET;
            mod      <= 1'b0;
            code_div <= 7'd64;
            clip     <= 1'b0;
        end else begin
            frac_q   <= frac_next;
            gain_q   <= gain_next;
            residue  <= acc_next;
            lead     <= lead + frac_next;
            high     <= high_next;
            low      <= low_next;
            mod      <= carry;
            code_div <= code_next;
            clip     <= clip_next;
        end
    end

    // to the DTC while ref is low
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            code <= 7'd64;
        else
            code <= code_div;
    end

endmodule
