// gsb_refgen_1: read reference. With RE_N low VREF is an analog level between a bit line's
// stored 0 and stored 1, so it has no logic value here; with RE_N high the load holds it at VSS.
`timescale 1ns/1ps
`celldefine
module gsb_refgen_1 (RE_N, VREF, VDD, VSS);
  input RE_N;
  output VREF;
  inout VDD;
  inout VSS;

  assign VREF = RE_N ? 1'b0 : 1'bz;

  specify
    `include "gsb_refgen_1_specify.vh"
  endspecify
endmodule
`endcelldefine
