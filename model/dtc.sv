// Digital-to-time converter behind the receiver
//
// The measured table holds the whole delay from ref_in to refd for each code, so its INL is the
// table itself; the receiver's nominal share is taken off here. The code is read at the rising
// ref edge (the logic moves it on the falling edge).

`timescale 1ps / 1fs

module dtc #(
    parameter real RX_DELAY = 100e-12
) (
    input  logic       ref_clk,
    input  logic [6:0] code,
    input  real        vdda,
    output logic       refd
);

    real delay_s[];
    real vdd, supply_s_per_v;
    real last_delay;     // of the latest rising edge, for the falling one

    initial begin
        rnm::list("dtc.delay_s", delay_s);
        if (delay_s.size() != 128) $fatal(1, "dtc: dtc.delay_s has %0d codes, 128 needed", delay_s.size());
        foreach (delay_s[k])
            if (delay_s[k] <= RX_DELAY) $fatal(1, "dtc: code %0d delays %g s, below the receiver's %g s", k, delay_s[k], RX_DELAY);
        vdd = rnm::get("vdd");
        supply_s_per_v = rnm::get("dtc.supply_s_per_v");
        refd = 1'b0;
    end

    always @(posedge ref_clk) begin
        assert (!$isunknown(code)) else $error("dtc: unknown code");
        last_delay = delay_s[code] - RX_DELAY + supply_s_per_v * (vdda - vdd);
        fork
            automatic real wait_s = last_delay;
            begin #(wait_s * 1e12) refd = 1'b1; end
        join_none
    end

    always @(negedge ref_clk) fork
        automatic real wait_s = last_delay;
        begin #(wait_s * 1e12) refd = 1'b0; end
    join_none

endmodule
