// A netlist whose register has no net on its D, which the register list refuses.
module gsb_pufblock (clk, rst_n);
  input clk;
  input rst_n;
  wire q;
  wire direct;
  gsb_trng_1 trng (.CLK(clk), .TRIM(13'h0000), .Q(q));
  sg13g2_dfrbpq_1 r_open (.CLK(clk), .D(), .Q(direct), .RESET_B(rst_n));
endmodule
