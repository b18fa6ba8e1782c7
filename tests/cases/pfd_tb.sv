// PFD model run for the tests: cycles of 8 ns in which one input is a short pulse and the other
// comes lead_ps after it and stays high for other_ps. Prints the time each pump-side output was
// high over the run and the number of resets.
`timescale 1ps / 1fs

module pfd_tb;
    logic refd = 1'b0, div_clk = 1'b0, en = 1'b0;
    logic up, dn;
    real  error_s;
    int   pairs;
    real  up_high = 0.0, dn_high = 0.0, up_rose, dn_rose;

    pfd dut (.refd, .div_clk, .en, .up, .dn, .error_s, .pairs);

    always @(posedge up) up_rose = rnm::now();
    always @(negedge up) up_high += rnm::now() - up_rose;
    always @(posedge dn) dn_rose = rnm::now();
    always @(negedge dn) dn_high += rnm::now() - dn_rose;

    task automatic drive(string which, logic level);
        if (which == "div") div_clk = level;
        else refd = level;
    endtask

    initial begin
        string leader, other;
        real   pulse, lead, width;
        int    cycles;
        if (!$value$plusargs("leader=%s", leader) || !(leader == "div" || leader == "refd"))
            $fatal(1, "pfd_tb: +leader=div or +leader=refd needed");
        if (!$value$plusargs("pulse_ps=%f", pulse) || !$value$plusargs("lead_ps=%f", lead)
                || !$value$plusargs("other_ps=%f", width) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "pfd_tb: +pulse_ps, +lead_ps, +other_ps and +cycles needed");
        if (!(pulse < lead && lead + width < 8000.0)) $fatal(1, "pfd_tb: the edges do not fit the cycle");
        other = leader == "div" ? "refd" : "div";
        #1000 en = 1'b1;
        repeat (cycles) begin
            #1000 drive(leader, 1'b1);
            #(pulse) drive(leader, 1'b0);
            #(lead - pulse) drive(other, 1'b1);
            #(width) drive(other, 1'b0);
            #(7000.0 - lead - width);
        end
        $display("up_ps %.3f dn_ps %.3f pairs %0d", up_high * 1e12, dn_high * 1e12, pairs);
        $finish;
    end
endmodule
