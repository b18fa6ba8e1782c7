// BBPD model run for the tests: cycles of 8 ns in which div rises skew_ps after refd (negative:
// before) and stays high 600 ps. Prints late as it stands 1 ns after each refd edge.
`timescale 1ps / 1fs

module bbpd_tb;
    logic refd = 1'b0, div_clk = 1'b0, late;
    real  skew;
    int   cycles;

    bbpd dut (.refd, .div_clk, .late);

    initial begin
        if (!$value$plusargs("skew_ps=%f", skew) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "bbpd_tb: +skew_ps and +cycles needed");
        if (skew <= -1000.0 || skew >= 1000.0) $fatal(1, "bbpd_tb: the skew does not fit the cycle");
        repeat (cycles) fork
            begin
                #(2000.0 + skew) div_clk = 1'b1;
                #600 div_clk = 1'b0;
            end
            begin
                #2000 refd = 1'b1;
                #1000 $display("late %0d", late);
                #3000 refd = 1'b0;
            end
            #8000;
        join
        $finish;
    end
endmodule
