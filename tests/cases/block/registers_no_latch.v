// A netlist without gsb_trng_1, which the register list refuses.
module gsb_pufblock (clk, rst_n, enable);
  input clk;
  input rst_n;
  input enable;
  wire free;
  sg13g2_dfrbpq_1 r_free (.CLK(clk), .D(enable), .Q(free), .RESET_B(rst_n));
endmodule
