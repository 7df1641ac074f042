// gsb_pufsa_1: clocked sense latch. At each rising CLK, Q takes 1 if BL lies above BLB and 0
// if below; equal logic levels are metastable and give x. BL is a tri0 net because the cell
// holds the column's load, which pulls an undriven bit line low.
`celldefine
module gsb_pufsa_1 (BL, BLB, CLK, Q, VDD, VSS);
  input BL;
  input BLB;
  input CLK;
  output Q;
  inout VDD;
  inout VSS;
  tri0 BL;

  reg q;
  always @(posedge CLK) q <= (BL === BLB) ? 1'bx : BL;
  assign Q = q;

  specify
    `include "gsb_pufsa_1_specify.vh"
  endspecify
endmodule
`endcelldefine
