// Rudnel's analog blocks as real-number models, wired as in the chip
//
// The supply may carry a sine (+ripple_v, +ripple_hz) and the temperature may ramp from the
// corner's (+temp_ramp_k_per_s, from +temp_ramp_start_s); both default to none.

`timescale 1ps / 1fs

module rudnel_analog #(
    parameter real RX_DELAY = 100e-12
) (
    input  logic       bias_en,
    input  logic       vco_en,
    input  logic       pfd_en,
    input  logic [1:0] pre,
    input  logic [3:0] band,
    input  logic [2:0] icp,
    input  logic [6:0] code,
    input  logic       mod,
    input  logic       fcnt_en,
    input  logic       fcnt_clr,
    output logic       ref_clk,
    output logic       div_clk,
    output logic       late,
    output logic [9:0] fcnt_q,
    output real        vctrl,
    output real        phase_err_s
);

    // supply and temperature
    real vdda, temp, vdd, temp_c;
    real ripple_v = 0.0, ripple_hz = 1e6, ramp = 0.0, ramp_start = 0.0;

    initial begin
        vdd = rnm::get("vdd");
        temp_c = rnm::get("temp_c");
        vdda = vdd;
        temp = temp_c;
        void'($value$plusargs("ripple_v=%f", ripple_v));
        void'($value$plusargs("ripple_hz=%f", ripple_hz));
        void'($value$plusargs("temp_ramp_k_per_s=%f", ramp));
        void'($value$plusargs("temp_ramp_start_s=%f", ramp_start));
        if (ripple_v != 0.0 || ramp != 0.0)
            forever begin
                #50;
                vdda = vdd + ripple_v * $sin(2 * 3.14159265358979 * ripple_hz * rnm::now());
                temp = temp_c + (rnm::now() > ramp_start ? ramp * (rnm::now() - ramp_start) : 0.0);
            end
    end

    // reference path
    logic ref_in, refd;
    reference source (.ref_in);
    rx #(.DELAY(RX_DELAY)) receiver (.ref_in, .vdda, .ref_clk);
    dtc #(.RX_DELAY(RX_DELAY)) delay_line (.ref_clk, .code, .vdda, .refd);

    // detectors
    logic up, dn;
    int pairs;
    pfd detector (.refd, .div_clk, .en(pfd_en), .up, .dn, .error_s(phase_err_s), .pairs);
    bbpd sampler (.refd, .div_clk, .late);

    // pump and filter
    real current, v1, vctrl_event;
    real seg_t0, seg_p, seg_q, seg_r1, seg_r2, seg_l1, seg_l2;
    int  seg_id;
    cp pump (.up, .dn, .icp, .bias_en, .v1, .current);
    lf filter (.current, .pre, .v1, .vctrl(vctrl_event), .seg_t0, .seg_p, .seg_q, .seg_r1, .seg_r2,
               .seg_l1, .seg_l2, .seg_id);

    // oscillator and dividers
    logic osc, ck2;
    real phase, t_last, freq;
    vco oscillator (.band, .en(vco_en && bias_en), .vdda, .temp, .seg_t0, .seg_p, .seg_q, .seg_r1, .seg_r2,
                    .seg_l1, .seg_l2, .seg_id, .osc, .phase, .t_last, .freq, .vctrl);
    div2 halver (.osc, .ck2);
    mmd divider (.ck2, .mod, .div_clk);
    fcnt counter (.ck2, .en(fcnt_en), .clr(fcnt_clr), .q(fcnt_q));

    // output phase in cycles of ck2, at a time after t_last
    function automatic real out_phase(real t);
        return (phase + freq * (t - t_last)) / 2;
    endfunction

    always @(posedge bias_en) begin
        assert (!$isunknown({pre, band, icp, code})) else $error("rudnel_analog: unknown code or band at bias on");
    end

endmodule
