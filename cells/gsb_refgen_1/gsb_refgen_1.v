// gsb_refgen_1: read reference. VREF is an analog level between a bit line's stored 0 and
// stored 1, so it has no logic value here.
`timescale 1ns/1ps
`celldefine
module gsb_refgen_1 (VREF, VDD, VSS);
  output VREF;
  inout VDD;
  inout VSS;

  assign VREF = 1'bz;

  specify
    `include "gsb_refgen_1_specify.vh"
  endspecify
endmodule
`endcelldefine
