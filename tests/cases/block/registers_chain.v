// A small gate-level gsb_pufblock for the register list's tests. r_direct and the escaped
// register take the latch's Q through a buffer, r_chain through r_direct and a gate, and r_alias
// through an assign; r_free takes only an input.
module gsb_pufblock (clk, rst_n, enable);
  input clk;
  input rst_n;
  input enable;
  wire q;
  wire q_buffered;
  wire direct;
  wire gated;
  wire chain;
  wire [1:0] pair;
  wire free;
  wire escaped;
  gsb_trng_1 trng (.CLK(clk), .TRIM({13'h0000}), .Q(q));
  sg13g2_buf_1 buffer (.A(q), .X(q_buffered));
  sg13g2_dfrbpq_1 r_direct (.CLK(clk), .D(q_buffered), .Q(direct), .RESET_B(rst_n));
  sg13g2_nand2_1 gate (.A(direct), .B(enable), .Y(gated));
  sg13g2_dfrbpq_1 r_chain (.CLK(clk), .D(gated), .Q(chain), .RESET_B(rst_n));
  assign pair[1] = chain;
  sg13g2_dfrbpq_1 r_alias (.CLK(clk), .D(pair[1]), .Q(pair[0]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 r_free (.CLK(clk), .D(enable), .Q(free), .RESET_B(rst_n));
  sg13g2_dfrbpq_2 \calibrate.ones[0]$_DFF_  (.CLK(clk), .D(q_buffered), .Q(escaped), .RESET_B(rst_n));
endmodule
