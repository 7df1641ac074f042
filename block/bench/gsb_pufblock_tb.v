// Bench of gsb_pufblock. It reads the 32 bits after reset and compares them with their power-up
// values, then calibrates the random-bit latch, checks its balance and takes its delivered bits,
// with one more readout during the coarse search and one among the delivered bits. It refers into
// the block only by the instance names and pins that a flat netlist keeps. On a netlist, compiled
// with REGISTER_CHECK and the generated registers.vh, it also checks at each decision of the latch
// that no register that follows the random bits is about to switch.
`timescale 1ns/1ps
module gsb_pufblock_tb;
  `include "trng_table.vh"
  `include "powerup.vh"
`ifdef REGISTER_CHECK
  `include "registers.vh"
`endif

  // The RTL's fine code after reset, which the bench's Makefile reads from the RTL
  parameter integer START_FINE = -1;

  localparam realtime PERIOD = 25.0;
  localparam realtime REFERENCE_LEAD = 10.0;
  localparam realtime DECISION_CLEARANCE = 2.0;
  localparam realtime NEVER = -1.0e9;
  // Half the time precision of 1 ps, so that an interval exactly at its limit passes.
  localparam realtime ROUNDING = 0.0005;
  localparam integer RESET_CYCLES = 8;
  // Reset cycles in which every word line's row select is forced high
  localparam integer FORCE_CYCLE = 2;
  localparam integer RELEASE_CYCLE = 6;
  localparam integer READOUT_CYCLES = 60;
  localparam integer READY_CYCLES = 25000;
  // In the third window of the coarse search, which takes about 515 cycles a window
  localparam integer CALIBRATION_READOUT_CYCLE = 1300;
  localparam integer DELIVERED_BITS = 4096;
  // Four sigmas of the share of ones among 4,096 fair bits
  localparam real SHARE_TOLERANCE = 0.031;
  // Two cycles a bit, with room for the dropped bits and a readout
  localparam integer DELIVERY_CYCLES = 3 * DELIVERED_BITS;
  localparam integer DELIVERY_READOUT_BIT = 1000;

  reg clk = 1'b0;
  reg rst_n;
  reg puf_start = 1'b0;
  reg trng_enable = 1'b0;
  wire puf_busy;
  wire puf_data;
  wire puf_valid;
  wire trng_ready;
  wire trng_bit;
  wire trng_valid;

  gsb_pufblock dut (
    .clk(clk),
    .rst_n(rst_n),
    .puf_start(puf_start),
    .puf_busy(puf_busy),
    .puf_data(puf_data),
    .puf_valid(puf_valid),
    .trng_enable(trng_enable),
    .trng_ready(trng_ready),
    .trng_bit(trng_bit),
    .trng_valid(trng_valid)
  );

  always #(PERIOD / 2) clk = !clk;

  // Nets of the block by the cells' pins
  wire [7:0] word_lines = {dut.word_line_r7.Y, dut.word_line_r6.Y, dut.word_line_r5.Y,
                           dut.word_line_r4.Y, dut.word_line_r3.Y, dut.word_line_r2.Y,
                           dut.word_line_r1.Y, dut.word_line_r0.Y};
  wire [3:0] sense_clocks = {dut.sense_c3.CLK, dut.sense_c2.CLK, dut.sense_c1.CLK, dut.sense_c0.CLK};
  wire [3:0] sense_outputs = {dut.sense_c3.Q, dut.sense_c2.Q, dut.sense_c1.Q, dut.sense_c0.Q};
  wire re_n = dut.reference.RE_N;
  wire trng_clock = dut.trng.CLK;
  wire [12:0] trim = dut.trng.TRIM;

  // Icarus follows the bench's last line with its own notice of $fatal, which makes vvp exit 1.
  task fail(input string reason);
    begin
      $display("BENCH FAIL: %0s", reason);
      $fatal(0, "the bench failed");
    end
  endtask

  // The clock cycle that holds a time, counted from the first rising edge of clk.
  function integer cycle_of(input realtime moment);
    cycle_of = $rtoi($floor((moment - PERIOD / 2) / PERIOD));
  endfunction

  always @(dut.trng.violations)
    if (dut.trng.violations > 0)
      fail(dut.trng.violation);

  // Read timing: the reference on and one word line on for a full clock at each sense clock
  realtime re_n_fell = NEVER;
  realtime word_line_fell [0:7];
  reg re_n_was = 1'bx;
  reg [7:0] word_lines_was = 8'bx;
  reg [3:0] sense_clocks_was = 4'bx;
  integer sense_rises = 0;
  integer row;
  integer column;
  integer rows_on;

  always @(re_n) begin
    if (re_n === 1'b0 && re_n_was !== 1'b0)
      re_n_fell = $realtime;
    re_n_was = re_n;
  end

  always @(word_lines) begin
    for (row = 0; row < 8; row = row + 1)
      if (word_lines[row] === 1'b0 && word_lines_was[row] !== 1'b0)
        word_line_fell[row] = $realtime;
    word_lines_was = word_lines;
  end

  always @(sense_clocks) begin
    for (column = 0; column < 4; column = column + 1)
      if (sense_clocks[column] === 1'b1 && sense_clocks_was[column] !== 1'b1) begin
        if (column == 0)
          sense_rises = sense_rises + 1;
        if (re_n !== 1'b0 || $realtime - re_n_fell < REFERENCE_LEAD - ROUNDING)
          fail($sformatf("sense_c%0d.CLK rose at %0.3f ns, %0.3f ns after re_n fell", column,
                         $realtime, $realtime - re_n_fell));
        rows_on = 0;
        for (row = 0; row < 8; row = row + 1)
          if (word_lines[row] !== 1'b1) begin
            rows_on = rows_on + 1;
            if (word_lines[row] !== 1'b0 || $realtime - word_line_fell[row] < PERIOD - ROUNDING)
              fail($sformatf("sense_c%0d.CLK rose at %0.3f ns, word line %0d low only since %0.3f ns",
                             column, $realtime, row, word_line_fell[row]));
          end
        if (rows_on != 1)
          fail($sformatf("sense_c%0d.CLK rose at %0.3f ns with %0d word lines low", column,
                         $realtime, rows_on));
      end
    sense_clocks_was = sense_clocks;
  end

  // Decisions of the random-bit latch: none within 2 ns of a readout edge, none in a readout
  // edge's clock cycle, and none in the cycle after a decision. The shift register is seen at
  // puf_data, since its flip-flops keep no name in a netlist.
  realtime activity = NEVER;
  realtime decision = NEVER;
  integer activity_cycle = -1000;
  integer decision_cycle = -2000;
  integer decisions = 0;
  reg trng_clock_was = 1'bx;
  integer register;

  always @(word_lines or sense_clocks or sense_outputs or puf_data) begin
    activity = $realtime;
    activity_cycle = cycle_of(activity);
    if (activity - decision < DECISION_CLEARANCE - ROUNDING)
      fail($sformatf("a readout edge at %0.3f ns, %0.3f ns after the rise of trng.CLK", activity,
                     activity - decision));
    if (activity_cycle == decision_cycle)
      fail($sformatf("a readout edge at %0.3f ns in clock cycle %0d, in which trng.CLK rose",
                     activity, activity_cycle));
  end

  always @(trng_clock) begin
    if (trng_clock === 1'b1 && trng_clock_was !== 1'b1 && rst_n === 1'b1) begin
`ifdef REGISTER_CHECK
      // A register whose D differs from its Q switches its master latch at this edge.
      if (checked_d !== checked_q)
        for (register = 0; register < CHECKED_REGISTERS; register = register + 1)
          if (checked_d[register] !== checked_q[register])
            fail($sformatf("register %0s has D %b and Q %b at the rise of trng.CLK at %0.3f ns",
                           checked_name(register), checked_d[register], checked_q[register],
                           $realtime));
`endif
      if (cycle_of($realtime) - decision_cycle < 2)
        fail($sformatf("trng.CLK rose at %0.3f ns, in the cycle after the decision at %0.3f ns",
                       $realtime, decision));
      decision = $realtime;
      decision_cycle = cycle_of(decision);
      decisions = decisions + 1;
      if (decision - activity < DECISION_CLEARANCE - ROUNDING)
        fail($sformatf("trng.CLK rose at %0.3f ns, %0.3f ns after a readout edge", decision,
                       decision - activity));
      if (decision_cycle == activity_cycle)
        fail($sformatf("trng.CLK rose at %0.3f ns in clock cycle %0d, which has a readout edge",
                       decision, decision_cycle));
    end
    trng_clock_was = trng_clock;
  end

  // Delivered random bits
  reg collecting = 1'b0;
  integer delivered = 0;
  integer ones = 0;

  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if (^{puf_busy, puf_data, puf_valid, trng_ready, trng_bit, trng_valid} === 1'bx)
        fail($sformatf("an output of the block is unknown at %0.3f ns", $realtime));
      // An unknown decision that was counted reaches the trim at the end of its window.
      if (^trim === 1'bx)
        fail($sformatf("TRIM unknown at %0.3f ns", $realtime));
      if (puf_busy === 1'b0 && re_n !== 1'b1)
        fail($sformatf("re_n is not high at %0.3f ns while puf_busy is low", $realtime));
      if (trng_valid === 1'b1 && trng_ready !== 1'b1)
        fail($sformatf("trng_valid high at %0.3f ns before trng_ready", $realtime));
      if (collecting && trng_valid === 1'b1) begin
        delivered = delivered + 1;
        ones = ones + trng_bit;
      end
    end

  // Steps of the coarse search, seen as changes of the coarse code, which tracking never moves
  integer coarse_steps = 0;
  reg [5:0] coarse_was = 6'bx;

  always @(trim[5:0]) begin
    if (rst_n === 1'b1 && coarse_was !== trim[5:0])
      coarse_steps = coarse_steps + 1;
    coarse_was = trim[5:0];
  end

  // Row selects forced high: the word lines' reset gating must keep every RWL_N high.
  task force_row_selects;
    begin
      force dut.word_line_r0.B = 1'b1;
      force dut.word_line_r1.B = 1'b1;
      force dut.word_line_r2.B = 1'b1;
      force dut.word_line_r3.B = 1'b1;
      force dut.word_line_r4.B = 1'b1;
      force dut.word_line_r5.B = 1'b1;
      force dut.word_line_r6.B = 1'b1;
      force dut.word_line_r7.B = 1'b1;
    end
  endtask

  task release_row_selects;
    begin
      release dut.word_line_r0.B;
      release dut.word_line_r1.B;
      release dut.word_line_r2.B;
      release dut.word_line_r3.B;
      release dut.word_line_r4.B;
      release dut.word_line_r5.B;
      release dut.word_line_r6.B;
      release dut.word_line_r7.B;
    end
  endtask

  // One readout: a start pulse, the bits where puf_valid is high, and the end of puf_busy. The
  // trim must hold across it, since the latch does not run.
  task readout(input integer number);
    integer cycle;
    integer count;
    integer first_rise;
    reg [31:0] bits;
    reg [12:0] paused_trim;
    begin
      @(negedge clk) puf_start = 1'b1;
      @(negedge clk) puf_start = 1'b0;
      if (puf_busy !== 1'b1)
        fail($sformatf("readout %0d: puf_busy did not rise after puf_start", number));
      paused_trim = trim;
      first_rise = sense_rises;
      count = 0;
      bits = 32'bx;
      for (cycle = 0; cycle < READOUT_CYCLES && puf_busy === 1'b1; cycle = cycle + 1) begin
        if (puf_valid === 1'b1) begin
          if (count < 32)
            bits[count] = puf_data;
          count = count + 1;
        end
        @(negedge clk);
      end
      if (puf_busy !== 1'b0)
        fail($sformatf("readout %0d: puf_busy still high after %0d cycles", number, READOUT_CYCLES));
      if (puf_valid !== 1'b0)
        fail($sformatf("readout %0d: puf_valid high after puf_busy fell", number));
      if (count != 32)
        fail($sformatf("readout %0d: %0d cycles with puf_valid high, not 32", number, count));
      if (sense_rises - first_rise != 8)
        fail($sformatf("readout %0d: %0d sense clocks, not 8", number, sense_rises - first_rise));
      if (bits !== POWERUP_BITS)
        fail($sformatf("readout %0d: bits 31 to 0 read %b, powerup.vh holds %b", number, bits,
                       POWERUP_BITS));
      if (trim !== paused_trim)
        fail($sformatf("readout %0d: TRIM moved from coarse %0d, fine %0d to coarse %0d, fine %0d",
                       number, paused_trim[5:0], paused_trim[12:6], trim[5:0], trim[12:6]));
      $display("readout %0d: 32 bits match powerup.vh", number);
    end
  endtask

  integer cycle;
  integer search_steps;
  realtime enabled;
  real share;
  reg read_among_bits = 1'b0;

  initial begin
    if (START_FINE < 0)
      fail("no START_FINE given, the RTL's fine code after reset");
    // Reset with the clock running: word lines and the reference off, the trim at its start.
    // rst_n falls from unknown at time zero, as the registers power up unknown.
    rst_n = 1'b0;
    for (cycle = 0; cycle < RESET_CYCLES; cycle = cycle + 1) begin
      @(negedge clk);
      if (cycle == FORCE_CYCLE)
        force_row_selects;
      if (cycle == RELEASE_CYCLE)
        release_row_selects;
      #(PERIOD / 4);
      if (word_lines !== 8'hff)
        fail($sformatf("word lines %b in reset, not all high", word_lines));
      if (re_n !== 1'b1)
        fail("re_n is not high in reset");
      if (trng_clock !== 1'b1)
        fail("trng.CLK is not parked high in reset");
      if (trim !== {START_FINE[6:0], 6'd32})
        fail($sformatf("TRIM in reset is coarse %0d and fine %0d, not 32 and %0d", trim[5:0],
                       trim[12:6], START_FINE));
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    readout(1);

    // Calibration, with a readout that pauses the coarse search
    trng_enable = 1'b1;
    enabled = $realtime;
    search_steps = -1;
    for (cycle = 0; cycle < READY_CYCLES && trng_ready !== 1'b1; cycle = cycle + 1)
      if (cycle == CALIBRATION_READOUT_CYCLE) begin
        search_steps = coarse_steps;
        readout(2);
      end else
        @(negedge clk);
    if (trng_ready !== 1'b1)
      fail($sformatf("trng_ready did not rise within %0d cycles of trng_enable", READY_CYCLES));
    if (search_steps < 1 || coarse_steps == search_steps)
      fail($sformatf("readout 2 is not inside the coarse search: %0d coarse steps before it, %0d after",
                     search_steps, coarse_steps - search_steps));
    $display("offset %0d uV: trng_ready after %0d cycles at coarse %0d, fine %0d, level %0d uV",
             dut.trng.offset, $rtoi(($realtime - enabled) / PERIOD), trim[5:0], trim[12:6], dut.trng.level);
    if (dut.trng.level > TRNG_WORST_FINE_STEP_UV || dut.trng.level < -TRNG_WORST_FINE_STEP_UV)
      fail($sformatf("level %0d uV at trng_ready, beyond the worst fine step of %0d uV",
                     dut.trng.level, TRNG_WORST_FINE_STEP_UV));

    // Delivered bits, with a readout among them
    collecting = 1'b1;
    for (cycle = 0; cycle < DELIVERY_CYCLES && delivered < DELIVERED_BITS; cycle = cycle + 1)
      if (delivered >= DELIVERY_READOUT_BIT && !read_among_bits) begin
        read_among_bits = 1'b1;
        readout(3);
      end else
        @(negedge clk);
    collecting = 1'b0;
    if (delivered < DELIVERED_BITS)
      fail($sformatf("%0d delivered bits in %0d cycles, not %0d", delivered, DELIVERY_CYCLES,
                     DELIVERED_BITS));
    share = 1.0 * ones / delivered;
    $display("offset %0d uV: %0d ones in %0d delivered bits, a share of %0.4f; level %0d uV",
             dut.trng.offset, ones, delivered, share, dut.trng.level);
    if (share < 0.5 - SHARE_TOLERANCE || share > 0.5 + SHARE_TOLERANCE)
      fail($sformatf("a share of ones of %0.4f, outside 0.5 +/- %0.3f", share, SHARE_TOLERANCE));
    if (dut.trng.violations > 0)
      fail(dut.trng.violation);
    $display("offset %0d uV: %0d decisions, %0d of them within 25 ns of a change of TRIM",
             dut.trng.offset, decisions, dut.trng.unsettled);
`ifdef REGISTER_CHECK
    if (decisions == 0)
      fail("the register check saw no decision");
    $display("register check: D equal to Q at all %0d decisions in each of the %0d of %0d registers that follow the random bits",
             decisions, CHECKED_REGISTERS, REGISTERS);
`endif
    $display("BENCH PASS");
    $finish(0);
  end
endmodule
