// gsb_trng_1 for the block's bench: a random-bit latch whose bits follow its trim. At each rising
// CLK, Q takes 1 if the balance of the TRIM code plus the sample's offset plus a normal noise draw
// is above zero, in whole uV at typ, and x if TRIM changed less than 25 ns before. The model also
// checks the clock and TRIM that the latch needs.
`timescale 1ns/1ps
module gsb_trng_1 (CLK, TRIM, Q, VDD, VSS);
  input CLK;
  input [12:0] TRIM;
  output Q;
  inout VDD;
  inout VSS;

  `include "trng_table.vh"

  localparam realtime LOW_LEAST = 10.0;
  localparam realtime HIGH_LEAST = 6.4;
  localparam realtime TRIM_LEAD = 10.0;
  // A decision this soon after a change of TRIM is taken as unknown, since the trim legs' gates
  // still draw charge.
  localparam realtime TRIM_SETTLING = 25.0;
  // Half the time precision of 1 ps, so that an interval exactly at its limit passes.
  localparam realtime ROUNDING = 0.0005;
  // Q follows a rise by the high time that the drawn cell needs at slow for one unresolved
  // decision in a million.
  localparam realtime RESOLUTION = 6.4;

  integer offset = 0;
  integer level;
  integer draw;
  integer seed = 1;
  integer decisions = 0;
  integer unsettled = 0;
  integer violations = 0;
  string violation;
  reg [8*16:1] offset_name;
  reg q;
  reg clock_was;
  realtime fell;
  realtime rose;
  realtime trim_changed;

  assign Q = q;

  // Sample's offset: +offset=zero, positive or negative (the table's largest of each sign), or
  // +offset_uv=N in uV.
  initial begin
    if ($value$plusargs("offset=%s", offset_name)) begin
      if (offset_name == "zero")
        offset = 0;
      else if (offset_name == "positive")
        offset = TRNG_POSITIVE_OFFSET_UV;
      else if (offset_name == "negative")
        offset = TRNG_NEGATIVE_OFFSET_UV;
      else
        violate("+offset is none of zero, positive and negative");
    end else if (!$value$plusargs("offset_uv=%d", offset))
      offset = 0;
  end

  task violate(input string text);
    begin
      if (violations == 0)
        violation = text;
      violations = violations + 1;
    end
  endtask

  always @* level = trng_coarse_uv(TRIM[5:0]) + trng_fine_uv(TRIM[12:6]) - trng_fine_uv(7'd0) + offset;

  always @(TRIM) trim_changed = $realtime;

  always @(CLK) begin
    if (CLK === 1'b1 && clock_was === 1'b0) begin
      rose = $realtime;
      if (rose - fell < LOW_LEAST - ROUNDING)
        violate($sformatf("CLK low for %0.3f ns before the rise at %0.3f ns", rose - fell, rose));
      if (rose - trim_changed < TRIM_LEAD - ROUNDING)
        violate($sformatf("TRIM changed %0.3f ns before the rise at %0.3f ns", rose - trim_changed,
                          rose));
      if (^TRIM === 1'bx)
        violate($sformatf("TRIM unknown at the rise at %0.3f ns", rose));
      decisions = decisions + 1;
      draw = $dist_normal(seed, 0, TRNG_NOISE_SIGMA_UV);
      if (rose - trim_changed < TRIM_SETTLING - ROUNDING) begin
        unsettled = unsettled + 1;
        q <= #(RESOLUTION) 1'bx;
      end else
        q <= #(RESOLUTION) level + draw > 0;
    end else if (CLK === 1'b0) begin
      fell = $realtime;
      if (clock_was === 1'b1 && fell - rose < HIGH_LEAST - ROUNDING)
        violate($sformatf("CLK high for %0.3f ns before the fall at %0.3f ns", fell - rose, fell));
    end else if (clock_was === 1'b0 || clock_was === 1'b1)
      violate($sformatf("CLK unknown at %0.3f ns", $realtime));
    clock_was = CLK;
  end
endmodule
