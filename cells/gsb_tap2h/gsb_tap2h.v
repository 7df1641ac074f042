// gsb_tap2h: double-height well and substrate tap
`celldefine
module gsb_tap2h (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
