// A netlist with a latch cell of the kit, a storage cell that the register check does not cover.
module gsb_pufblock (clk, rst_n);
  input clk;
  input rst_n;
  wire q;
  wire direct;
  wire held;
  gsb_trng_1 trng (.CLK(clk), .TRIM(13'h0000), .Q(q));
  sg13g2_dfrbpq_1 r_direct (.CLK(clk), .D(q), .Q(direct), .RESET_B(rst_n));
  sg13g2_dlhq_1 held_bit (.D(direct), .GATE(clk), .Q(held));
endmodule
