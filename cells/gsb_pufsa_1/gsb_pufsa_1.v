// gsb_pufsa_1: clocked sense latch. At each rising CLK, Q takes 1 if BL lies above BLB and 0
// if below; equal logic levels are metastable and give x. LOAD is the column's bit-line load,
// which the column joins to BL; it pulls an undriven bit line low.
`timescale 1ns/1ps
`celldefine
module gsb_pufsa_1 (BL, BLB, CLK, LOAD, Q, VDD, VSS);
  input BL;
  input BLB;
  input CLK;
  inout LOAD;
  output Q;
  inout VDD;
  inout VSS;

  pulldown (LOAD);

  reg q;
  always @(posedge CLK) q <= (BL === BLB) ? 1'bx : BL;
  assign Q = q;

  specify
    `include "gsb_pufsa_1_specify.vh"
  endspecify
endmodule
`endcelldefine
