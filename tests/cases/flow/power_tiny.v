// Three inverters on output ports with known loads (power_tiny.sdc), for flow/power.tcl
module tiny (ref_clk, div_clk, pclk, a, b, c, y, w, x);
  input ref_clk, div_clk, pclk, a, b, c;
  output y, w, x;
  sg13g2_inv_1 from_a (.A(a), .Y(y));
  sg13g2_inv_1 from_b (.A(b), .Y(w));
  sg13g2_inv_1 from_c (.A(c), .Y(x));
endmodule
