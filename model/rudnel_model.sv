// Rudnel: the control logic around the real-number models of its analog blocks
//
// Checks while the logic reports lock: vctrl within the pump's 0.35-0.85 V, exactly one div edge
// between falling ref edges (the edges lockdet samples on), and no unknown code or band. Each miss
// prints a line starting "assertion:" and counts in failures.

`timescale 1ps / 1fs

module rudnel_model (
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
    output logic        locked,
    output logic        lol,
    output int          failures
);

    localparam real VCTRL_LOW = 0.35;
    localparam real VCTRL_HIGH = 0.85;

    logic       ref_clk, div_clk, late;
    logic       bias_en, vco_en, pfd_en, mod, fcnt_en, fcnt_clr;
    logic [1:0] pre;
    logic [3:0] band;
    logic [2:0] icp;
    logic [6:0] code;
    logic [9:0] fcnt_q;
    real        vctrl, phase_err_s;

    ctrl logic_core (.ref_clk, .div_clk, .pclk, .presetn, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata,
                     .prdata, .pready, .pslverr, .bias_en, .vco_en, .pfd_en, .pre, .band, .icp, .code, .mod,
                     .fcnt_en, .fcnt_clr, .fcnt_q, .late, .locked, .lol);

    rudnel_analog analog (.bias_en, .vco_en, .pfd_en, .pre, .band, .icp, .code, .mod, .fcnt_en, .fcnt_clr,
                          .ref_clk, .div_clk, .late, .fcnt_q, .vctrl, .phase_err_s);

    // checks, on the falling ref edge
    int   div_edges = 0;
    logic was_locked = 1'b0;

    initial failures = 0;

    always @(posedge div_clk) div_edges++;

    always @(negedge ref_clk) begin
        if (bias_en && $isunknown({code, band, icp, pre})) begin
            failures++;
            $display("assertion: unknown code, band, icp or preset at %0.3f ns", $realtime / 1e3);
        end
        if (locked && (vctrl < VCTRL_LOW || vctrl > VCTRL_HIGH)) begin
            failures++;
            $display("assertion: vctrl %.4f V outside %.2f-%.2f V while locked at %0.3f ns", vctrl, VCTRL_LOW,
                     VCTRL_HIGH, $realtime / 1e3);
        end
        if (locked && was_locked && div_edges != 1) begin
            failures++;
            $display("assertion: %0d div edges in the reference period before %0.3f ns while locked", div_edges,
                     $realtime / 1e3);
        end
        div_edges = 0;
        was_locked = locked;
    end

endmodule
