// gsb_trng_calibrate: reads the random-bit latch, counts its ones in windows of 256 bits and trims
// its balance. The latch decides at the falling edge of every other cycle, and `decision` reads it
// at the next rising edge. The registers that follow the bits advance only at the end of the cycle
// between two decisions, so that none of them switches at a decision. After reset the coarse code is
// set by successive approximation, MSB first, one window a bit, and each later window moves the fine
// code one step toward balance.
`timescale 1ns/1ps
module gsb_trng_calibrate (
  input         clk,
  input         rst_n,
  input         trng_run,
  input         trng_q,
  output [12:0] trim,
  output reg    trng_ready,
  output reg    trng_bit,
  output        trng_valid
);
  // The model's start code at fast, one above its start code at typ and slow
  localparam [6:0] START_FINE = 7'd23;
  localparam [5:0] FIRST_TRIAL = 6'b100000;
  localparam [8:0] HALF_WINDOW = 9'd128;
  // trng_ready rises at the end of the 32nd tracking window.
  localparam [4:0] LAST_TRACKING_WINDOW = 5'd31;

  // Phases of the run, which do not depend on the bits
  reg        deciding;
  reg        reading;
  reg        advanced;
  reg        primed;
  // Registers that follow the bits
  reg        decision;
  reg        settling;
  reg  [7:0] bits;
  reg  [7:0] ones;
  reg  [5:0] coarse;
  reg  [5:0] trial;
  reg  [6:0] fine;
  reg  [4:0] tracked;
  reg        delivered;
  reg  [5:0] next_coarse;
  reg  [6:0] next_fine;

  // The latch decides in a cycle that follows one with trng_run high, and `decision` holds that
  // decision in the cycle after it. The registers advance at the end of that cycle only while
  // trng_run is high, at the edge that starts the next decision cycle. The last decision before the
  // latch stops is therefore dropped, besides the first after trng_run rises and the first after
  // each change of the trim.
  wire       advance = reading && trng_run;
  wire       counted = advance && primed && !settling;
  wire [8:0] window_ones = {1'b0, ones} + {8'd0, decision};
  wire       window_end = counted && bits == 8'd255;
  wire       searching = trial != 6'd0;

  assign trim = {fine, coarse};
  assign trng_valid = delivered && advanced;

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
      deciding <= 1'b0;
      reading <= 1'b0;
      advanced <= 1'b0;
      primed <= 1'b0;
      decision <= 1'b0;
      settling <= 1'b0;
      bits <= 8'd0;
      ones <= 8'd0;
      coarse <= FIRST_TRIAL;
      trial <= FIRST_TRIAL;
      fine <= START_FINE;
      tracked <= 5'd0;
      delivered <= 1'b0;
      trng_ready <= 1'b0;
      trng_bit <= 1'b0;
    end else begin
      deciding <= trng_run;
      reading <= deciding;
      advanced <= advance;
      decision <= trng_q;
      // Primed after the first decision of a run; cleared once the latch has stopped.
      if (advance)
        primed <= 1'b1;
      else if (!deciding && !trng_run)
        primed <= 1'b0;
      if (advance) begin
        coarse <= next_coarse;
        fine <= next_fine;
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
        delivered <= counted && trng_ready;
        if (counted && trng_ready)
          trng_bit <= decision;
      end
    end
  end
endmodule
