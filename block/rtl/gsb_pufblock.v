// gsb_pufblock: readout block of 32 PUF bits in four columns of eight, and the random-bit latch
// with its calibration. The cells sit in this module so that their instance names survive
// flattening; the floorplan places them by these names.
`timescale 1ns/1ps
module gsb_pufblock (
  input  clk,
  input  rst_n,
  input  puf_start,
  output puf_busy,
  output puf_data,
  output puf_valid,
  input  trng_enable,
  output trng_ready,
  output trng_bit,
  output trng_valid
);
  wire [7:0] row_select;
  wire [7:0] rwl_n;
  wire [3:0] bit_line;
  wire [3:0] sense_q;
  wire [12:0] trim;
  wire re_n;
  wire vref;
  wire sense_enable;
  wire sense_clk;
  wire trng_run;
  wire trng_gated;
  wire trng_clk;
  wire trng_q;

  gsb_pufblock_control control (
    .clk(clk),
    .rst_n(rst_n),
    .puf_start(puf_start),
    .trng_enable(trng_enable),
    .sense_q(sense_q),
    .puf_busy(puf_busy),
    .puf_data(puf_data),
    .puf_valid(puf_valid),
    .re_n(re_n),
    .row_select(row_select),
    .sense_enable(sense_enable),
    .trng_run(trng_run)
  );

  gsb_trng_calibrate calibrate (
    .clk(clk),
    .rst_n(rst_n),
    .trng_run(trng_run),
    .trng_q(trng_q),
    .trim(trim),
    .trng_ready(trng_ready),
    .trng_bit(trng_bit),
    .trng_valid(trng_valid)
  );

  // Bit array: column c on bit_line[c], row r on rwl_n[r]
  gsb_pufcell_1 bit_c0_r0 (.RWL_N(rwl_n[0]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r1 (.RWL_N(rwl_n[1]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r2 (.RWL_N(rwl_n[2]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r3 (.RWL_N(rwl_n[3]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r4 (.RWL_N(rwl_n[4]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r5 (.RWL_N(rwl_n[5]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r6 (.RWL_N(rwl_n[6]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c0_r7 (.RWL_N(rwl_n[7]), .LBL(bit_line[0]));
  gsb_pufcell_1 bit_c1_r0 (.RWL_N(rwl_n[0]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r1 (.RWL_N(rwl_n[1]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r2 (.RWL_N(rwl_n[2]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r3 (.RWL_N(rwl_n[3]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r4 (.RWL_N(rwl_n[4]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r5 (.RWL_N(rwl_n[5]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r6 (.RWL_N(rwl_n[6]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c1_r7 (.RWL_N(rwl_n[7]), .LBL(bit_line[1]));
  gsb_pufcell_1 bit_c2_r0 (.RWL_N(rwl_n[0]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r1 (.RWL_N(rwl_n[1]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r2 (.RWL_N(rwl_n[2]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r3 (.RWL_N(rwl_n[3]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r4 (.RWL_N(rwl_n[4]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r5 (.RWL_N(rwl_n[5]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r6 (.RWL_N(rwl_n[6]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c2_r7 (.RWL_N(rwl_n[7]), .LBL(bit_line[2]));
  gsb_pufcell_1 bit_c3_r0 (.RWL_N(rwl_n[0]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r1 (.RWL_N(rwl_n[1]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r2 (.RWL_N(rwl_n[2]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r3 (.RWL_N(rwl_n[3]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r4 (.RWL_N(rwl_n[4]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r5 (.RWL_N(rwl_n[5]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r6 (.RWL_N(rwl_n[6]), .LBL(bit_line[3]));
  gsb_pufcell_1 bit_c3_r7 (.RWL_N(rwl_n[7]), .LBL(bit_line[3]));

  // Word lines, held high while rst_n is low whatever the registers hold
  sg13g2_nand2_1 word_line_r0 (.A(rst_n), .B(row_select[0]), .Y(rwl_n[0]));
  sg13g2_nand2_1 word_line_r1 (.A(rst_n), .B(row_select[1]), .Y(rwl_n[1]));
  sg13g2_nand2_1 word_line_r2 (.A(rst_n), .B(row_select[2]), .Y(rwl_n[2]));
  sg13g2_nand2_1 word_line_r3 (.A(rst_n), .B(row_select[3]), .Y(rwl_n[3]));
  sg13g2_nand2_1 word_line_r4 (.A(rst_n), .B(row_select[4]), .Y(rwl_n[4]));
  sg13g2_nand2_1 word_line_r5 (.A(rst_n), .B(row_select[5]), .Y(rwl_n[5]));
  sg13g2_nand2_1 word_line_r6 (.A(rst_n), .B(row_select[6]), .Y(rwl_n[6]));
  sg13g2_nand2_1 word_line_r7 (.A(rst_n), .B(row_select[7]), .Y(rwl_n[7]));

  // Sense latches: each column's one load is its own latch's LOAD
  gsb_pufsa_1 sense_c0 (.BL(bit_line[0]), .BLB(vref), .CLK(sense_clk), .LOAD(bit_line[0]),
                        .Q(sense_q[0]));
  gsb_pufsa_1 sense_c1 (.BL(bit_line[1]), .BLB(vref), .CLK(sense_clk), .LOAD(bit_line[1]),
                        .Q(sense_q[1]));
  gsb_pufsa_1 sense_c2 (.BL(bit_line[2]), .BLB(vref), .CLK(sense_clk), .LOAD(bit_line[2]),
                        .Q(sense_q[2]));
  gsb_pufsa_1 sense_c3 (.BL(bit_line[3]), .BLB(vref), .CLK(sense_clk), .LOAD(bit_line[3]),
                        .Q(sense_q[3]));

  gsb_refgen_1 reference (.RE_N(re_n), .VREF(vref));

  sg13g2_lgcp_1 sense_gate (.CLK(clk), .GATE(sense_enable), .GCLK(sense_clk));

  // Random-bit latch: CLK is the inverted gated clock, parked high while trng_run is low. In a cycle
  // that starts with trng_run high the latch resets in clk's high phase and decides at its falling
  // edge.
  sg13g2_lgcp_1 trng_gate (.CLK(clk), .GATE(trng_run), .GCLK(trng_gated));
  sg13g2_inv_1 trng_clock (.A(trng_gated), .Y(trng_clk));
  gsb_trng_1 trng (.CLK(trng_clk), .TRIM(trim), .Q(trng_q));
endmodule
