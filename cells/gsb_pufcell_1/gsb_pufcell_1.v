// gsb_pufcell_1: PUF bit. Q powers up to POWERUP; while RWL_N is low the bit drives
// LBL high for a stored 1 and leaves it to the column's load for a stored 0.
`timescale 1ns/1ps
`celldefine
module gsb_pufcell_1 (RWL_N, LBL, VDD, VSS);
  parameter POWERUP = 1'b0;
  input RWL_N;
  inout LBL;
  inout VDD;
  inout VSS;

  wire q = POWERUP;
  assign LBL = (!RWL_N && q) ? 1'b1 : 1'bz;

  specify
    `include "gsb_pufcell_1_specify.vh"
  endspecify
endmodule
`endcelldefine
