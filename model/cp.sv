// Charge pump: up and down currents against the output voltage, and leakage
//
// The tables are measured at the reset code (8 units); code icp gives icp + 4 units. The output
// voltage is read again every REFRESH while a switch is on, so a long pulse during acquisition
// sees the pump run out of headroom.

`timescale 1ps / 1fs

module cp #(
    parameter real REFRESH = 100e-12
) (
    input  logic       up,
    input  logic       dn,
    input  logic [2:0] icp,
    input  logic       bias_en,
    input  real        v1,
    output real        current   // into the filter
);

    localparam int RESET_UNITS = 8;

    real vout[], iup[], idn[];
    real unit, leak;

    initial begin
        rnm::list("cp.vout", vout, 1'b1);
        rnm::list("cp.iup_a", iup);
        rnm::list("cp.idn_a", idn);
        if (iup.size() != vout.size() || idn.size() != vout.size()) $fatal(1, "cp: current tables and cp.vout differ in length");
        unit = rnm::get("cp.unit_a");
        leak = rnm::get("cp.leak_a");
        current = 0.0;
    end

    function automatic real pump(real v);
        real scale;
        if (!bias_en) return 0.0;
        scale = real'(int'(icp) + 4) / RESET_UNITS;
        return (up ? scale * rnm::curve(vout, iup, v) : 0.0) - (dn ? scale * rnm::curve(vout, idn, v) : 0.0) + leak;
    endfunction

    always @(up, dn, icp, bias_en) begin
        assert (!$isunknown({up, dn, icp})) else $error("cp: unknown switch or code");
        current = pump(v1);
    end

    initial forever begin
        wait (up || dn);
        #(REFRESH * 1e12);
        if (up || dn) current = pump(v1);
    end

endmodule
