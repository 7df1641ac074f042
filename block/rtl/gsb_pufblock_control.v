// gsb_pufblock_control: readout of the 32 bits and the pause of the random-bit latch.
// A start while idle lowers re_n and waits one cycle. Each row then takes four cycles: its word
// line comes on with the sense clock enabled, the sense latches clock one cycle later, the shift
// register loads them one cycle after that as the word line goes off, and three shifts follow while
// the next row's word line comes on. trng_run is low from the start until the last bit has left,
// and otherwise high at every other rising edge while trng_enable is high.
`timescale 1ns/1ps
module gsb_pufblock_control (
  input            clk,
  input            rst_n,
  input            puf_start,
  input            trng_enable,
  input      [3:0] sense_q,
  output reg       puf_busy,
  output           puf_data,
  output reg       puf_valid,
  output reg       re_n,
  output reg [7:0] row_select,
  output reg       sense_enable,
  output reg       trng_run
);
  // Steps count the rising edges from the start: row r's word line comes on at step 4 r + 1, its
  // sense latches clock at 4 r + 2 and the shift register loads them at 4 r + 3. Row 7's last bit
  // leaves at step 35.
  localparam [5:0] LAST_ROW_STEP = 6'd29;
  localparam [5:0] LAST_LOAD_STEP = 6'd31;
  localparam [5:0] FINISH_STEP = 6'd35;

  reg  [5:0] step;
  reg  [3:0] shift;
  wire [5:0] next_step = step + 6'd1;
  wire       start = !puf_busy && puf_start;
  wire       row_on = puf_busy && next_step[1:0] == 2'd1 && next_step <= LAST_ROW_STEP;
  wire       load = puf_busy && next_step[1:0] == 2'd3 && next_step <= LAST_LOAD_STEP;
  wire       finish = puf_busy && next_step == FINISH_STEP;

  assign puf_data = shift[0];

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      puf_busy <= 1'b0;
      puf_valid <= 1'b0;
      re_n <= 1'b1;
      row_select <= 8'd0;
      sense_enable <= 1'b0;
      trng_run <= 1'b0;
      step <= 6'd0;
      shift <= 4'd0;
    end else begin
      // Busy from the start's edge to the finish's edge; the latch runs only outside it, and in
      // alternate cycles.
      trng_run <= trng_enable && !trng_run && !start && !(puf_busy && !finish);
      sense_enable <= row_on;
      if (start) begin
        puf_busy <= 1'b1;
        re_n <= 1'b0;
        step <= 6'd0;
      end else if (puf_busy) begin
        step <= next_step;
        if (row_on)
          row_select <= 8'd1 << next_step[4:2];
        else if (load)
          row_select <= 8'd0;
        // Column 0 leaves first; zeros follow the last bit in.
        shift <= load ? sense_q : {1'b0, shift[3:1]};
        if (load)
          puf_valid <= 1'b1;
        if (finish) begin
          puf_busy <= 1'b0;
          puf_valid <= 1'b0;
          re_n <= 1'b1;
        end
      end
    end
  end
endmodule
