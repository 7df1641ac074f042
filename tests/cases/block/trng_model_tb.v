// Clocks the block bench's model of gsb_trng_1 through four decisions with a CLK low time, high
// time and TRIM lead in ns given by +low, +high and +lead, and prints the model's first violation
// or "MODEL CLEAN" with the last decision's Q. The times are 12.5 ns unless given, and the lead is
// at most the low time.
`timescale 1ns/1ps
module trng_model_tb;
  reg clk = 1'b1;
  reg [12:0] trim = {7'd22, 6'd32};
  wire q;
  real low = 12.5;
  real high = 12.5;
  real lead;

  gsb_trng_1 trng (.CLK(clk), .TRIM(trim), .Q(q));

  initial begin
    if ($value$plusargs("low=%f", low)) ;
    if ($value$plusargs("high=%f", high)) ;
    if (!$value$plusargs("lead=%f", lead) || lead > low)
      lead = low;
    #50;
    repeat (4) begin
      // Fall, then a new trim lead before the rise
      clk = 1'b0;
      fork
        #(low - lead) trim = trim + 13'd1;
        #(low) clk = 1'b1;
      join
      #(high);
    end
    #50;
    if (trng.violations > 0)
      $display("MODEL VIOLATION: %0s", trng.violation);
    else
      $display("MODEL CLEAN after %0d decisions, the last Q %b", trng.decisions, q);
    $finish(0);
  end
endmodule
