Readout block gsb_pufblock
==========================

gsb_pufblock is the block of the plan (The block): 32 PUF bits in four columns of eight, a sense latch
for each column, one reference, the random-bit latch with its calibration loop, and the controller that
reads the bits out serially. It is written in Verilog under block/rtl/, mapped by Yosys onto the kit's
cells, and placed and routed by OpenROAD-flow-scripts (platform ihp-sg13g2) with the project's cells as
additional LEF, Liberty and GDS. `make block` runs the flow, the block's timing and its Verilog bench on
the routed netlist. The figures of the routed block are in the README.

Design
------

One clock ``clk`` of 25 ns runs the block. Every register works on its rising edge, except the
random-bit latch, which decides on its falling edge.

.. list-table:: Table 1. Cells of the block by name
   :header-rows: 1
   :widths: 22 18 60

   * - instance
     - cell
     - connections
   * - bit_c{c}_r{r}, c = 0 to 3, r = 0 to 7
     - gsb_pufcell_1
     - RWL_N on rwl_n[r], LBL on bit_line[c]
   * - sense_c{c}
     - gsb_pufsa_1
     - BL and LOAD on bit_line[c], BLB on vref, CLK on sense_clk, Q to the shift register
   * - reference
     - gsb_refgen_1
     - RE_N from the controller, VREF on vref
   * - trng
     - gsb_trng_1
     - CLK on trng_clk, TRIM from the calibration loop, Q to it
   * - word_line_r{r}
     - sg13g2_nand2_1
     - A on rst_n, B on row_select[r], Y on rwl_n[r]
   * - sense_gate
     - sg13g2_lgcp_1
     - the sense latches' clock, clk gated by sense_enable
   * - trng_gate, trng_clock
     - sg13g2_lgcp_1, sg13g2_inv_1
     - the random-bit latch's clock, clk gated by trng_run and inverted

The floorplan places the bits, the sense latches, the reference and the random-bit latch by these
names, and the placer places the word-line drivers and the clock gates with the logic. The flow keeps
every name but one: its clock-tree step replaces the inverter trng_clock by a copy of another name.
Each sense latch's LOAD is joined to its own bit line, the column's one load. The word-line drivers are
NAND gates with rst_n, so that every RWL_N stays high while the supply ramps and reset is held, whatever
state the registers power up in.

.. list-table:: Table 2. Ports
   :header-rows: 1
   :widths: 16 8 76

   * - port
     - direction
     - function
   * - clk
     - in
     - block clock, 25 ns
   * - rst_n
     - in
     - asynchronous reset, active low; held low while the supply ramps
   * - puf_start
     - in
     - sampled at a rising edge while idle; starts one readout of the 32 bits
   * - puf_busy
     - out
     - high from the start until the last bit has been shifted out
   * - puf_data
     - out
     - the serial bit
   * - puf_valid
     - out
     - high in each of the 32 cycles in which puf_data holds a bit
   * - trng_enable
     - in
     - the random-bit latch runs while this is high and no readout is busy
   * - trng_ready
     - out
     - the calibration has ended (coarse search and 32 tracking windows); high until reset
   * - trng_bit
     - out
     - the last delivered random bit
   * - trng_valid
     - out
     - high for one cycle when trng_bit holds a new bit, once trng_ready is high

Readout
-------

A start while idle lowers RE_N, which enables the reference, and the readout waits: row 0's word line
comes on one edge after RE_N falls and its latches clock one edge later, 50 ns after RE_N fell, against
the reference's enable time of at most 6.13 ns. Row r's word line comes on at edge 4 r + 1 after the
start, together with the sense clock's enable. The lgcp latches the enable while clk is low, so the
sense latches clock at edge 4 r + 2, after a full cycle of word line. At edge 4 r + 3, one full clock
after the latches' CLK rose, the 4-bit shift register loads their Q and the word line goes off. Three
shifts follow while the next row's word line comes on, so bit n = 4 r + c leaves n-th, column 0 first,
and puf_valid stays high for 32 cycles in a row. After row 7 RE_N rises again, and puf_busy falls
35 edges after the start.

Random bits
-----------

The random-bit latch's CLK is the inverted gated clock. With trng_run low it is parked high, where the
cell draws nanowatts. With trng_run high it is low during clk's high phase, 12.5 ns of reset against
the 10 ns that the latch needs after a settled decision, and rises at clk's falling edge, where the
latch decides. The clock
gates' latches have no reset, so CLK is parked high from clk's first low phase after power-up.
While the generator runs, trng_run is high at every other rising edge, so the latch decides in
alternate cycles, one bit in 50 ns. A plain register reads the latch's Q at the rising edge 12.5 ns
after each decision, against the 6.31 ns in which Q settles at slow for all but one decision in a
million.

No switching that depends on the random bits may fall on the decision edge. Note that a kit flip-flop
switches its master latch at clk's falling edge whenever its D differs from its Q, so a counter that
updated in every cycle would switch at each decision by an amount set by the previous bit. Every
register whose next value depends on the bits (the counts, the trim codes, the search state,
trng_ready, trng_bit and trng_valid) therefore changes only at the rising edge that starts a decision
cycle, under an enable that is high only in the cycle between two decisions, so that its D equals its
Q through every decision edge. The word lines, the sense clock and the shift register rise at rising
edges, and trng_run is low for a whole readout, so no decision is taken in a cycle in which they
switch.

The calibration loop follows the random-bit study's model (study/trng/README.md, The calibration
loop). TRIM[5:0] is the coarse code and TRIM[12:6] the fine code; raising either lowers the balance, so
more ones ask for a higher code. After reset the fine code is 23, the model's start code at fast and
one above its start code at typ and slow, and the coarse code is found by successive approximation,
MSB first, one window of 256 counted bits a bit: the trial bit stays if the window held more than 128
ones. Each later window moves the fine code one step, up on more than 128 ones and down on fewer; it
stops at 0 and 127 and never carries into the coarse code. trng_ready rises at the end of the 32nd
tracking window, about 19,600 cycles after trng_enable rises. The first decision after trng_run rises,
the first after each change of TRIM and the last before the generator stops are not counted. The
first is dropped as the design review asks (the design review table, T-8), the second because the
trim legs' gates draw charge for some nanoseconds after a change, and the third because its count
would fall in a cycle that ends in a decision.

Timing
------

block/gsb_pufblock.sdc gives the clock, input and output delays of a fifth of the period, a one-cycle
path from the sense latches' CLK, since the controller loads their Q one full clock after they clock,
and a least low time of 10 ns on the random-bit latch's CLK. The Liberty arcs of the two latches are
taken at logic levels, and in use both take longer: a sense latch decides on the bit line's real level
against VREF in up to 1.464 ns (pufsense, 200 mismatch samples at sf, 1.08 V, 125 C, the worst of all
runs), and the random-bit latch's Q takes the resolution time given under Random bits. The flow hands
the SDC from step to step through write_sdc, which drops assigned delays, so block/timing.tcl sets
these arcs to 1.464 ns and 6.4 ns at both corners on the routed block. It times the block with its
extracted parasitics, one extraction for both the slow and the fast corner, and fails `make block` on
a negative setup, hold or pulse-width slack or a slew or capacitance violation. The clock's high phase
must last at least 10 ns, the latch's reset, and its low phase at least the latch's 6.4 ns plus the
logic that reads the bit.

Floorplan and flow
------------------

block/config.mk sets the die and core on the site grid, ADDITIONAL_SITES = GsbSite2H and the slow and
fast corners. block/floorplan.tcl places the random-bit latch on the first pair of rows and the
columns, each of eight bits and its sense latch, and the reference on the next two pairs, all on even
rows with VSS at their bottom, with a gsb_tap2h beside each column. In those rows no gap between taps
exceeds one column, 34.08 um, within the plan's 38.4 um. The random-bit latch, 130.56 um wide, ties its
own wells (README, Random-bit latch) and stands between two taps. The placer places the logic around them. block/make_tracks.tcl
sets the vertical layers at the site's 0.48 um, half a site in from the core's edge where the cells'
Metal2 pins lie, and the horizontal layers at their technology pitch of 0.42 um. block/fastroute.tcl
holds back 30% of each routing layer in global routing, against the platform's 5%, which spreads the
wires and shortens the detailed routing by about a fifth.

Three steps of the flow needed care for the project's cells:

- The flow's dead-logic step would remove the array, whose cells drive no output of the block.
  block/dont_touch.tcl marks them before it, with the bit lines and VREF, which must carry no buffer.
  The instances are released after placement, since the flow leaves dont_touch instances out of its
  global power connections; the nets stay marked.
- The platform's power grid joins the Metal1 rails to TopMetal1 with via stacks through every metal,
  which shorted the cells' own Metal2 wiring where a stripe crossed a cell. block/power_grid.tcl removes
  the stacks and their patches over the project's cells, except the taps, which hold only Metal1. The
  rails of those rows still reach the grid through the row and the core ring.
- gsb_pufcell_1 as first drawn had its RWL_N on a Metal1 stub between LBL's Metal2 and Q's, where no
  via could land, and the router found no access to it. The cell now has one more site and RWL_N on
  Metal2 at the second track (the design review table, Table 9).

Verification
------------

The Verilog bench (block/bench/) runs under Icarus Verilog with the cells' Verilog models and a model
of gsb_trng_1 that answers its trim. The model draws each decision from the balance of its code in the
random-bit study's typical step table, plus a sample offset and the kT/C noise, and returns x for a
decision within 25 ns of a change of TRIM. block/powerup.vh sets each bit's POWERUP from one fixed
seed (block/powerup.py); it is a stand-in for a power-up simulation. The bench runs at an offset of
zero and at the largest offset of each sign among the study's 200 typical samples, and checks:

- in reset, every RWL_N and RE_N high, also while the row selects are forced high;
- three readouts of the 32 bits against powerup.vh, one of them in the coarse search, with TRIM
  unchanged across each;
- RE_N's lead of at least 10 ns and a full cycle of word line before each sense clock, and RE_N high
  whenever the block is idle;
- no decision in the cycle after another, no readout edge within 2 ns of a decision, and no unknown
  TRIM or output;
- the model's balance within one fine step at trng_ready, and the share of ones among 4,096
  delivered bits within 0.5 +/- 0.031, four sigmas of fair bits;
- on a gate-level netlist, at each decision, that no register whose D depends on the latch's Q
  through any cells has D unlike Q. block/bench/registers.py lists those registers.

The bench runs on the RTL and on the RTL as Yosys maps it in tests/test_block_bench.py, with planted
faults under tests/faults/ that it must catch, and on the routed netlist in `make block`.
tests/test_block.py reads the routed netlist for one load a column and for word lines gated by the
reset, and runs block/timing.tcl against the routed block with the block's SDC, with a period of 10 ns
and with least low times just inside and past the latch clock's 12.5 ns.
