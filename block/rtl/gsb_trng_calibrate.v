// gsb_trng_calibrate: counts the random-bit latch's ones in windows of 256 bits and trims its balance.
// After reset the coarse code is set by successive approximation, MSB first, one window a bit, with
// the fine code at its start; each later window moves the fine code one step toward balance. A bit
// decided at clk's falling edge is read at the next rising edge. The first bit after trng_run rises
// and the first after each change of the trim are dropped.
`timescale 1ns/1ps
module gsb_trng_calibrate (
  input         clk,
  input         rst_n,
  input         trng_run,
  input         trng_q,
  output [12:0] trim,
  output reg    trng_ready,
  output reg    trng_bit,
  output reg    trng_valid
);
  // The calibration loop's start code at typ and slow (one step off at fast).
  localparam [6:0] START_FINE = 7'd22;
  localparam [5:0] FIRST_TRIAL = 6'b100000;
  localparam [8:0] HALF_WINDOW = 9'd128;
  // trng_ready rises at the end of the 32nd tracking window.
  localparam [4:0] LAST_TRACKING_WINDOW = 5'd31;

  reg  [5:0] coarse;
  reg  [5:0] trial;
  reg  [6:0] fine;
  reg        deciding;
  reg        deciding_before;
  reg        settling;
  reg  [7:0] bits;
  reg  [7:0] ones;
  reg  [4:0] tracked;
  reg  [5:0] next_coarse;
  reg  [6:0] next_fine;

  // The bit read at a rising edge was decided in the cycle that this edge ends.
  wire [8:0] window_ones = {1'b0, ones} + {8'd0, trng_q};
  wire       counted = deciding && deciding_before && !settling;
  wire       window_end = counted && bits == 8'd255;
  wire       searching = trial != 6'd0;

  assign trim = {fine, coarse};

  // Trim after this window: the coarse code keeps its trial bit on more than half ones and tries
  // the next bit; the fine code rises on more than half ones and falls on fewer.
  always @* begin
    next_coarse = coarse;
    next_fine = fine;
    if (window_end) begin
      if (searching)
        next_coarse = (window_ones > HALF_WINDOW ? coarse : coarse & ~trial) | (trial >> 1);
      else if (window_ones > HALF_WINDOW && fine != 7'd127)
        next_fine = fine + 7'd1;
      else if (window_ones < HALF_WINDOW && fine != 7'd0)
        next_fine = fine - 7'd1;
    end
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= FIRST_TRIAL;
      trial <= FIRST_TRIAL;
      fine <= START_FINE;
      deciding <= 1'b0;
      deciding_before <= 1'b0;
      settling <= 1'b0;
      bits <= 8'd0;
      ones <= 8'd0;
      tracked <= 5'd0;
      trng_ready <= 1'b0;
      trng_bit <= 1'b0;
      trng_valid <= 1'b0;
    end else begin
      // The latch decides in a cycle that follows one with trng_run high.
      deciding <= trng_run;
      deciding_before <= deciding;
      coarse <= next_coarse;
      fine <= next_fine;
      if (deciding)
        settling <= {next_coarse, next_fine} != {coarse, fine};
      if (window_end) begin
        bits <= 8'd0;
        ones <= 8'd0;
        if (searching)
          trial <= trial >> 1;
        else if (tracked == LAST_TRACKING_WINDOW)
          trng_ready <= 1'b1;
        else
          tracked <= tracked + 5'd1;
      end else if (counted) begin
        bits <= bits + 8'd1;
        ones <= window_ones[7:0];
      end
      trng_valid <= counted && trng_ready;
      if (counted && trng_ready)
        trng_bit <= trng_q;
    end
  end
endmodule
