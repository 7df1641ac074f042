// A netlist whose register connects its pins by position, which the register list refuses.
module gsb_pufblock (clk, rst_n);
  input clk;
  input rst_n;
  wire q;
  wire stored;
  gsb_trng_1 trng (.CLK(clk), .TRIM(13'h0000), .Q(q));
  sg13g2_dfrbpq_1 r_positional (stored, clk, q, rst_n);
endmodule
