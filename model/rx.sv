// Reference receiver: a fixed delay that moves with the supply

`timescale 1ps / 1fs

module rx #(
    parameter real DELAY = 100e-12   // its share of dtc.delay_s, which runs from ref_in to refd
) (
    input  logic ref_in,
    input  real  vdda,
    output logic ref_clk
);

    real vdd, supply_s_per_v;

    initial begin
        vdd = rnm::get("vdd");
        supply_s_per_v = rnm::get("rx.supply_s_per_v");
        ref_clk = 1'b0;
    end

    function automatic real delay();
        return DELAY + supply_s_per_v * (vdda - vdd);
    endfunction

    // one delayed assignment an edge
    always @(posedge ref_in) fork
        automatic real wait_s = delay();
        begin #(wait_s * 1e12) ref_clk = 1'b1; end
    join_none

    always @(negedge ref_in) fork
        automatic real wait_s = delay();
        begin #(wait_s * 1e12) ref_clk = 1'b0; end
    join_none

endmodule
