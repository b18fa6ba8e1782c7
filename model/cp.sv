// Charge pump: up and down currents against the output voltage, and leakage
//
// The tables are measured at the reset code (8 units); code icp gives icp + 4 units. The output
// voltage is read again every REFRESH while a switch is on, so a long pulse during acquisition
// sees the pump run out of headroom. While one switch is on alone, its current is its DC table
// times the pulse ratio of the lone time so far: the source-switched devices deliver less
// charge per picosecond than their DC current, and less as the lone time grows (cp.pulse_s
// gives the upper ends of the spans, and the last ratio holds beyond them).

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
    real spans[], up_ratio[], dn_ratio[];
    real unit, leak, lone_since;
    logic up_alone = 1'b0, dn_alone = 1'b0;

    initial begin
        rnm::list("cp.vout", vout, 1'b1);
        rnm::list("cp.iup_a", iup);
        rnm::list("cp.idn_a", idn);
        if (iup.size() != vout.size() || idn.size() != vout.size()) $fatal(1, "cp: current tables and cp.vout differ in length");
        rnm::list("cp.pulse_s", spans, 1'b1);
        rnm::list("cp.pulse_up", up_ratio);
        rnm::list("cp.pulse_dn", dn_ratio);
        if (up_ratio.size() != spans.size() || dn_ratio.size() != spans.size()) $fatal(1, "cp: pulse ratios and cp.pulse_s differ in length");
        unit = rnm::get("cp.unit_a");
        leak = rnm::get("cp.leak_a");
        lone_since = 0.0;
        current = 0.0;
    end

    function automatic real ratio(const ref real ratios[], input real lone);
        foreach (spans[k])
            if (lone < spans[k]) return ratios[k];
        return ratios[spans.size() - 1];
    endfunction

    function automatic real pump(real v);
        real scale, lone;
        if (!bias_en) return 0.0;
        scale = real'(int'(icp) + 4) / RESET_UNITS;
        lone = rnm::now() - lone_since;
        if (up && !dn) return scale * rnm::curve(vout, iup, v) * ratio(up_ratio, lone) + leak;
        if (dn && !up) return -scale * rnm::curve(vout, idn, v) * ratio(dn_ratio, lone) + leak;
        return (up ? scale * rnm::curve(vout, iup, v) : 0.0) - (dn ? scale * rnm::curve(vout, idn, v) : 0.0) + leak;
    endfunction

    always @(up, dn, icp, bias_en) begin
        assert (!$isunknown({up, dn, icp})) else $error("cp: unknown switch or code");
        if ((up && !dn && !up_alone) || (dn && !up && !dn_alone)) lone_since = rnm::now();
        up_alone = up && !dn;
        dn_alone = dn && !up;
        current = pump(v1);
    end

    initial forever begin
        wait (up || dn);
        #(REFRESH * 1e12);
        if (up || dn) current = pump(v1);
    end

    // the ratio steps at each span's end while one switch stays on alone (the PFD never passes
    // straight from up alone to down alone)
    initial forever begin
        real start, due;
        wait (up != dn);
        start = rnm::now();
        foreach (spans[k]) begin
            due = start + spans[k] - rnm::now();
            if (due > 0.0) #(due * 1e12);
            if (up == dn) break;
            current = pump(v1);
        end
        wait (up == dn);
    end

endmodule
