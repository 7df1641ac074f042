// gsb_trng_1: metastable random-bit latch with its trim inside the cell. At each rising CLK the
// equalized pair resolves on noise and Q holds the decision until the next rising edge; TRIM only
// moves the pair's balance, so it does not appear in the model. Q is x until the first edge.
`timescale 1ns/1ps
`celldefine
module gsb_trng_1 (CLK, TRIM, Q, VDD, VSS);
  input CLK;
  input [12:0] TRIM;
  output Q;
  inout VDD;
  inout VSS;

  // Q is a fixed-seed random draw at each rising CLK, so that a bench runs the same every time.
  integer seed = 1;
  reg [31:0] draw;
  reg q;
  always @(posedge CLK) begin
    draw = $random(seed);
    q <= draw[31];
  end
  assign Q = q;

  specify
    `include "gsb_trng_1_specify.vh"
  endspecify
endmodule
`endcelldefine
