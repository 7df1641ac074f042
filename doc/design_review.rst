Design review table
===================

This table follows each finding of the design review of the plan (Design review of the plan, DR-1 to
DR-20) into the project. Each row gives the failing case, the severity that the review gave it, the fix
in the plan or the reason for none, and the test or run that covers it. Where no test covers a row yet,
the row names the step of the plan's Order of work that will cover it. Further tables hold the findings
of the plan's second and third reviews, of the review of the sense latch's LOAD pin, of the review of
the random-bit latch, of the review of its drawing, of the plan's fourth review, of the review of
the reference's scaling, of the block's first flow runs and of the review of the block. All tables are kept up to date as parts are built.

Findings of the design review
-----------------------------

.. list-table:: Table 1. Findings DR-1 to DR-20
   :header-rows: 1
   :widths: 6 16 26 8 24 30

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Exact mirror check cannot pass a working bit
     - Q crosses the vertical axis in the wiring, so its mirror image lands on QB. An exactly mirrored
       layout shorts Q to QB, and any working layout fails a whole-layer mirror check.
     - high
     - Exact mirror equality is asked of the device layers only (Activ, GatPoly, pSD, NWell, Cont). The
       wiring is judged by the extracted capacitance of Q against QB, which must agree within 2%.
     - gusset_bits/symmetry.py checks both. Tests in tests/test_symmetry.py:
       test_built_cell_passes (the built gsb_pufcell_1 with its signoff extraction),
       test_device_moved_one_grid_step_fails (a copy with one device moved by 0.005 um) and
       test_fault_patch_fails_in_copy (tests/faults/pufcell_shifted_device.patch applied to a copy,
       where LVS still matches through signoff extract and the symmetry check fails). The [[fault]]
       entry pufcell_shifted_device in signoff/gusset.toml, run by signoff's faults check. On the built
       cell, gusset-bits symmetry after signoff extract measures 2.974 fF of wiring capacitance on Q and
       2.985 fF on QB, 0.36% apart.
   * - DR-2
     - POWERUP parameters stop the block flow
     - The RTL sets POWERUP on each bit instance, but Yosys and OpenROAD read the bit from Liberty,
       which has no parameters, and both stop.
     - high
     - The RTL that the flow reads sets no parameter. block/powerup.vh holds defparam lines by instance
       path and only the Verilog bench includes it.
     - block/bench/gsb_pufblock_tb.v includes block/powerup.vh, and the flow reads the RTL without it.
       `make block` runs the bench on the routed netlist and tests/test_block_bench.py on the RTL.
   * - DR-3
     - Rules check wrong for maximum rules and template rows
     - A step below a maximum such as LU.b is legal and never flagged, a template rail drawn one step
       narrow is still clean, and NW.b drawn as two bare wells is flagged by NW.b1 instead.
     - high
     - Each row has a side and is stepped past its value on that side, in its rule's net context. The
       deck runs the main and extra rules. Template rows are drawn at value beside kit cells and must be
       clean. Three rows are flagged past their value by a second kit rule whose own definition covers
       the same figure (Gat.a1 and Gat.a2 with Gat.a, V1.c with V1.c1), and the check asks for exactly
       that pair. doc/rules_check.rst gives the details.
     - gusset_bits/rulecheck.py (gusset-bits rules check, run by make test in CI) proves all 68 rows
       against the kit's deck, main and extra rules. Tests in tests/test_rulecheck.py run the deck on a
       copy of the table with M1.a one step too small: test_deck_passes_minimum_rule (M1.b),
       test_deck_passes_maximum_rule (LU.b, stepped above 20 um), test_deck_passes_same_net_rule (NW.b
       with both wells tied in Metal1), test_deck_passes_template_row (template.rail_width beside
       sg13g2_nand2_1 and sg13g2_fill_1) and test_deck_fails_row_one_step_too_small. The verdict and
       report tests (test_past_flagged_by_another_rule_fails, test_marker_outside_every_structure_fails_the_check,
       test_bad_report_fails, test_unfinished_run_fails and others) use hand-written reports.
   * - DR-4
     - Metal2 pins miss the platform's Metal2 tracks
     - The platform lays Metal2 tracks at 0.42 um pitch, so the cells' Metal2 pins on the 0.48 um site
       grid meet a track only every 3.36 um.
     - medium
     - The block has its own MAKE_TRACKS, with vertical layers at 0.48 um and offset
       (core x + 0.24) mod 0.48, and horizontal layers at 0.42 um.
     - block/make_tracks.tcl in `make block`, which routes every pin of the cells; signoff's routed
       check passes DRC and LVS on the result (Table 9 gives what else the router needed).
   * - DR-5
     - Tamper rows contradict each other and the kit's range
     - A replica compared with a fixed fraction of VDD trips anywhere from 0.71 to 1.17 V over the
       corners and falls with heat. The old rows asked for two slopes at once, with a ceiling under the
       slow corner's supply.
     - high
     - The rows are restated (no trip at any corner's own supply and temperature, falling-supply trip,
       hot trip at 1.08 V, spread at 25 C). The sensing replica is compared with the 1.5x reference,
       with a trip line of about 1 mV/C worked by hand first.
     - Step 6, gsb_tamper_1 (not built yet). See R2-6 in Table 2.
   * - DR-6
     - Sense latch judged with BL = BLB
     - signoff's logic check drives BL = BLB, where a StrongARM latch is metastable, so its output and
       its delay have no bound.
     - high
     - legal = "BL ^ BLB" and when conditions on the CLK to Q arcs. BL's capacitance could not be
       characterised as signoff measures it while the load sat on BL: signoff's charge over swing
       gave 0.21 to 2.17 fF at typ, below the 3.15 fF of the same PMOS gate on BLB, since the load's
       DC current enters its figure. The load therefore moved to its own pin LOAD, which the column
       joins to BL and which logic and arcs leave open (bias "open"). A reviewer's findings on that
       change are the rows of Table 4.
     - signoff's logic and arcs checks pass for gsb_pufsa_1 at every corner, BL's capacitance
       included (3.15 fF in Liberty at typ, 3.33 to 6.41 fF in signoff's runs). The [[fault]]
       pufsa_bl_blb_swapped (tests/faults/pufsa_bl_blb_swapped.patch, BL and BLB exchanged in layout
       and CDL alike) fails signoff's logic check, run by its faults check. tests/test_liberty.py
       holds Liberty's pins and Verilog's ports to the CDL's, LOAD as inout.
   * - DR-7
     - Monte Carlo bisection redraws mismatch at every reset
     - With the seed set in .control, each reset draws a new die (3.60, 4.99 and 4.67 uA from one
       device), so every step of a bisection measures a different circuit.
     - high
     - mc writes .options seed=N into each sample's netlist, a test holds two resets to one drain
       current, and offsets take one transient a sample.
     - Step 4, mc and its reset test (not built yet).
   * - DR-8
     - Load-ratio fault refused by the input guard
     - A fault that sets the load ratio to 1.0 on the command line is refused by the guard, so the build
       stops and the tamper row never runs.
     - medium
     - Ratios below 1.0 are refused. The fault patch edits the tamper sensor's drawn load width and its
       CDL size, and a test checks that the patched copy builds.
     - The guard in gusset_bits/cells.py, run by gusset-bits build --cell refgen --load-ratio R.
       Tests in tests/test_refgen.py: test_refused_ratio_gives_one_line_and_writes_nothing (0.995
       refused) and test_variant_carries_its_load (1.0 builds gsb_refgen_1_r100 with ML's three
       fingers at 0.3 um).
       The fault patch and its test come with step 6, gsb_tamper_1 (not built yet).
   * - DR-9
     - One configuration with all cells never reaches PASS at the first release
     - Six core cells are unbuilt at the first release, so their items and the routed check stay open
       and the best verdict is OPEN.
     - medium
     - One configuration for the whole library. The first release is a milestone read from signoff's
       report, and no release is cut while signoff/pending holds a row.
     - The first release is read from build/signoff/gusset/report.json. Every item of gsb_pufcell_1,
       gsb_pufsa_1, gsb_refgen_1, gsb_trng_1 and gsb_tap2h and the routed check must pass.
       ``gusset-bits milestone`` prints that reading (tests/test_milestone.py). No release is cut while
       signoff/pending holds a row.
   * - DR-10
     - CI does not fit in 60 minutes
     - The first release needed 60 to 69 minutes on 2 cores, and about 115 with the tamper rows, mostly
       in bisections and a fault that reran them.
     - high
     - A share for each step (the plan, section Budgets), one transient a sample, the BL/BLB fault aimed
       at logic, the load-ratio fault at tamper_vtrip, constraints on a 3 x 3 grid.
     - Each step's share is measured in the README as it lands. With the block, the first release's
       whole run took 36 minutes on 2 cores, every step within its share (the README, Measured).
   * - DR-11
     - TRNG without trim; trim step unbounded
     - An untrimmed latch has about 7.8 mV of offset sigma against about 0.9 mV of noise, so it is
       biased on almost every die. A range-only row passes a single 23 mV unit.
     - high
     - gsb_trng_1 holds its whole trim, with trng_cover (range over each sample's own offset) and
       trng_step (step against the noise sigma, every corner). The random-bit study found that
       gsb_trng_1 needs no companion to meet either row (study/trng/README.md).
     - benches/trng.py on the schematic, run by signoff as the items trng_cover/schematic and
       trng_step/schematic, and study/trng. The drawn cell comes with the next step; its rows stand
       on signoff/pending with the study's predicted values.
   * - DR-12
     - 100 samples cannot show a 32-bit block's read margin
     - Zero misses in 100 samples bound the miss rate of a bit only to 2.95%, so a 32-bit block reads
       every bit with margin in only 38% of dies.
     - medium
     - Rows read_margin_mean and read_margin_sigma on 200 samples, and the goal read_margin_4sigma,
       which adds the latch offset.
     - signoff's spec check runs pufread on 200 mismatch samples at typ: read_margin_mean 358.0 mV
       (at least 100) and read_margin_sigma 27.2 mV (at most 30) are met. The goal waits for
       sa_offset_sigma, which step 4's saoffset bench measures.
   * - DR-13
     - 32-bit readout register dwarfs the bit array
     - 32 sg13g2_dfrbpq_1 take 1,568 um2 against about 697 um2 of bits.
     - medium
     - A 4-bit parallel-load register fed by the four sense latches, shifted out after each row read.
     - block/rtl/gsb_pufblock_control.v; the Verilog bench reads the 32 bits through it on the RTL and
       on the routed netlist.
   * - DR-14
     - Activ beside kit tap strips; kit neighbours not abutted for an own site
     - Own Activ 0.07 um from a kit cell's tap strip breaks Act.b. signoff lays kit neighbours by itself
       only beside CoreSite cells, so a double-height cell is never abutted.
     - medium
     - A keep-out of 0.21 um from the sides in the tap-strip bands. library.abuts names the kit
       neighbours.
     - Template rows template.tapstrip_keepout and template.edge_activ of rules/sg13g2.csv. Layouts keep
       Activ 0.36 um from the outer rails' centre lines and 0.11 um from each side. library.abuts in
       signoff/gusset.toml names sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1. signoff's abutment
       check lays rows of 7.56 um with these kit cells beside gsb_pufcell_1 and gsb_tap2h.
       See the note below.
   * - DR-15
     - Resumed Monte Carlo reuses stale or truncated rows
     - After a layout change a rerun finds 200 old rows and prints the old result, and a row cut short by
       a kill still parses.
     - medium
     - One file a sample, written whole and renamed into place, keyed by hashes of netlist, deck, corner
       and model section, with tests for a stale key and a truncated file.
     - Step 4, mc and its tests (not built yet).
   * - DR-16
     - Fingers under the minimum width; lengths over the model range
     - Two fingers on a device narrower than 0.3 um fall below Act.a and the model's minimum width, and
       no maximum length was checked while the models hold only to 10 um.
     - medium
     - Fingers narrower than 0.15 um and lengths over 10 um are refused, with tests just past each limit.
     - gusset_bits/cells.py reads the device limits (minimum width and length, maximum length 10 um)
       from the kit's technology data. tests/test_build.py tries a finger width of 0.145 um (refused)
       and 0.15 um (accepted), lengths of 0.125 um and 10.005 um (refused), values off the 0.005 um
       grid, fingers 0, an unknown cell, an unknown style and a missing PDK_ROOT. Each refusal gives one
       line, a non-zero exit and no file written.
   * - DR-17
     - Word line low during power-up biases the bits
     - With RWL_N low while the supply ramps, Q is tied to the grounded bit line while QB's dummy stays
       off, so the bits lean to 0. A bench of one bit alone cannot see it.
     - medium
     - Word-line drivers gated by rst_n hold RWL_N high during power-up. A column bench powers up with
       the real kit driver in both input states.
     - The word-line NANDs with rst_n in block/rtl/gsb_pufblock.v. tests/test_block.py traces each
       routed word line's A input through buffers to rst_n, and the Verilog bench checks every RWL_N
       high during reset. The column bench with the kit's driver in both states comes with the Monte
       Carlo benches (step 4); on signoff/pending.
   * - DR-18
     - Stand-in bench for the bit runs at typ only
     - A bench that stands in for a cell's logic needs binding rows at a typical and a slow corner, but
       puf_bias is sampled and runs at tt only.
     - medium
     - pufread, whose margin rows bind at every corner, stands in for pufcell and refgen, trng_step for
       trng and the tamper rows for tamper.
     - benches/pufread.sp, named as the bench of gsb_pufcell_1 and gsb_refgen_1 in
       signoff/gusset.toml. signoff's logic check reports both cells judged by pufread, whose
       read_margin_high and read_margin_low are met at every corner (the least, at slow, 338.7 and
       369.5 mV). Steps 5 and 6 for trng and tamper (not built yet).
   * - DR-19
     - Offset-sigma rows had no bound
     - Rows that only report cannot turn from pass to fail, so no fault can aim at them.
     - medium
     - cell_offset_sigma at least 20 mV, sa_offset_sigma at most 10 mV, and the factor goal at least 3.
     - Step 4, the offset benches (not built yet).
   * - DR-20
     - mc and signoff judge the same rows on different seeds
     - mc's seeds and signoff's own seeds sample different dies for the same row.
     - medium
     - signoff judges the rows. mc is the project's study tool, compared once with signoff's figure for
       the same row within the sampling error.
     - Step 4, the comparison of mc with signoff (not built yet).

Note on DR-14. While gsb_pufcell_1 was drawn, we found that the kit cells' pSD over their substrate tap
strip reaches 0.18 um into the neighbouring row. The NMOS gates of gsb_pufcell_1 therefore sit 0.30 um
(pSD.j) from it. The abutment check reported pSD.j before the fix.

Findings of the second and third reviews
----------------------------------------

Table 2 holds the findings of the plan's second review (R2-1 to R2-6) and Table 3 those of its third
(R3-1 to R3-4). The decks of study/review2 simulate schematic sketches of the second review's cases at
the specification's corners, without layout parasitics, mismatch or the column's deselected bits, and
run from its run.sh; study/read_path holds the schematic decks that sized the read path.

.. list-table:: Table 2. Findings R2-1 to R2-6
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - The column cell and the sense latch would each hold a bit-line load. With both on the line, a
       stored 1 settles below VREF and reads as 0.
     - high
     - The column's only load sits in gsb_pufsa_1, on its pin LOAD; gsb_pufcol8_1 carries none, and
       pufread also runs on gsb_pufcol8_1 joined to the latch once that cell exists.
     - study/review2 case1_column_loads.sp: margin_high with two loads is -162, -150 and -179 mV at
       tt, ss and ff, with one load 104, 90 and 115 mV. pufread runs on eight gsb_pufcell_1 joined to
       gsb_pufsa_1; tests/test_columns.py holds every bench to one load a column. gsb_pufcol8_1 comes
       with step 6 and stands on the pending list.
   * - R2-2
     - tamper_notrip sampled at typ only misses false trips at the slow corner's supply and
       temperature.
     - high
     - tamper_notrip names all three corners, 200 samples each, and the trip line aims at 1.5 mV/C
       with four trip-point sigmas of margin at the slow corner.
     - study/review2 case2_false_trips.py: a sensor tripping at 0.975 V at 25 C, rising 1 mV/C with
       15 mV sigma, trips in 36.9% of samples at 1.08 V and 125 C. The locked row now samples every
       corner. gsb_tamper_1 comes with step 6.
   * - R2-3
     - The sense latch is never clocked at its real input levels, where an NMOS input pair has both
       inputs near threshold, while logic and Liberty at full swing pass.
     - high
     - Rows sense_read and sense_delay from the pufsense bench at every corner; saoffset ramps about
       VREF; the controller reads Q one clock later.
     - benches/pufsense.sp, run by signoff's spec check: four columns clocked together read their
       stored values at every corner (read_ok 1) with clk_q_ns 0.461, 0.726 and 0.306 ns at typ,
       slow and fast. gsb_pufsa_1 has a PMOS input pair for these levels (study/read_path). The
       test test_swapped_latch_inputs_read_wrong_values in tests/test_pufsense.py applies the BL/BLB
       fault to a copy and sees read_ok 0. saoffset comes with step 4. The block's controller loads
       the latches' Q one full clock after their CLK rises (doc/block.rst, Readout), and its bench
       checks a full cycle of word line before each sense clock.
   * - R2-4
     - Routed latch nodes unbalance the random-bit latch beyond its trim.
     - medium
     - gsb_trng_1 holds its whole trim, and no latch node leaves the cell.
     - The case's arithmetic was not checked against the kit. The study's chosen latch equalizes its
       nodes at the trip point, so they move 55 mV before regeneration at typ (0.74 V for a latch
       precharged to VDD), which puts 1 fF of imbalance at about 2 mV. gsb_trng_1 holds the whole
       trim and no latch node is a pin. On its extracted netlist signoff's trng_cover passes with a
       least cover of 1.80 over 200 samples and trng_step with 0.433 at fast, and the symmetry check
       finds TA and TB wired within 0.11%.
   * - R2-5
     - One minimum MOS capacitor unit moves the latch's balance far more than trng_step allows.
     - high
     - Strength trim, coarse and fine legs inside gsb_trng_1, budgeted by a study before layout.
     - study/review2 case5_trim_unit.sp: one 0.15/0.13 um NMOS unit steps 9.33 mV whole and 3.22 mV
       from inversion to depletion against a limit of 0.322 mV. study/trng budgets a strength trim of
       6 coarse and 7 fine bits in footers of the pair, with the largest fine step at most 0.44 of the
       kT/C sigma at every corner, and benches/trng.py measures it on the schematic.
   * - R2-6
     - A sensing replica of the reference's own devices never crosses the reference.
     - high
     - The sensing branch follows a law of its own against the self-tracking reference, about 0.9 V at
       25 C rising 1.5 mV/C, from a study at five process corners before layout.
     - study/review2 case6_tamper_replica.sp: the replica stays 80 to 384 mV above the reference over
       the supply sweeps and 57 to 165 mV over the temperature sweeps. The study and gsb_tamper_1
       come with step 6.

.. list-table:: Table 3. Findings R3-1 to R3-4
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - Four sense latches clocked together on one VREF lift it far enough that a stored 1 reads as 0.
     - high
     - pufsense runs four latches on one extracted VREF, and gsb_refgen_1 holds a reservoir on VREF
       sized by that bench.
     - study/read_path sense.sp sized the first reservoir at 4.0/1.0 um (with 0.15 um the stored-1
       read took 1.17 ns at ss). The reference is now three units with 12 um2 of reservoir (Table 8).
       On the extracted cells pufsense lifts VREF by 63, 57 and 71 mV at typ, slow and fast and reads
       every value. pufread takes both margins during the kickback of four latches: read_margin_high
       307 mV and read_margin_low 284 mV at slow; read_margin_mean and read_margin_sigma over 200
       samples are in the README.
   * - R3-2
     - The spec rows' share of CI was about 8 times too small, and a slow ramp was the costly way to
       find an offset.
     - high
     - Static figures from one DC sweep, clocked ones from a search inside one run; each bench's cost
       a sample kept in the README.
     - The README gives pufread's and pufsense's cost a run. The offset benches come with step 4.
   * - R3-3
     - The tamper trip line fails its own four-sigma rule at the slow corner.
     - high
     - The study checks the slow corner's mean at 125 C plus four sigmas against 1.08 V and adds trim
       legs if no law gets there.
     - The tamper study comes with step 6.
   * - R3-4
     - Coarse and fine TRNG legs do not join at the carry.
     - medium
     - The fine range overlaps at least 1.5 coarse steps at every corner; the loop sets the coarse
       code once and then tracks with the fine code only.
     - study/trng measures the least fine range over the largest coarse step on the nominal latch and
       on 10 mismatch samples at each corner, and gusset_bits/trng_loop.py runs the loop over the
       tables (tests/test_trng_loop.py). The drawn cell's figures come with the next step.

Each finding whose part is not built yet stands on signoff/pending.

Review of the LOAD pin
----------------------

Moving the load to its own pin changes the plan's ports of gsb_pufsa_1 (BL BLB CLK LOAD Q VDD VSS),
so a reviewer read the change before it was built. Table 4 holds the findings.

.. list-table:: Table 4. Findings on the LOAD pin
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L-1
     - One load a column (R2-1 in Table 2) now rests on the netlists. A latch whose LOAD is left
       open, or joined to another column, passes every signoff check.
     - high
     - gusset_bits/columns.py reads a SPICE netlist and requires each latch's LOAD on its BL and one
       load on each bit line.
     - tests/test_columns.py: every bench with a latch, and cases with LOAD open, two loads on one
       line and the old six ports, each of which fails. tests/test_block.py runs the check on the
       routed block's netlist.
   * - L-2
     - A Liberty file without LOAD passes signoff, but Yosys stops on the block's netlist.
     - medium
     - The characteriser writes LOAD as an inout pin with no timing.
     - test_liberty_and_verilog_pins_are_the_cdl_ports in tests/test_liberty.py.
   * - L-3
     - The BL/BLB fault patch edited the load's line, which moved.
     - low
     - The patch was made again from the new layout and CDL.
     - signoff's faults check, which finds the logic check failing on the patched copy.
   * - L-4
     - A LOAD pin far from BL makes the router join them over the cell, on one side of the latch.
     - low
     - LOAD is on the first track (x = 0.24 um) of the lower half, beside BL at 0.72 um.
     - The drawn layout; signoff's drc, lvs and lef pass.
   * - L-5
     - The characteriser held LOAD at 0 V while signoff leaves it open.
     - low
     - The characteriser leaves LOAD open in every run.
     - signoff's arcs check agrees with Liberty's capacitance and leakage at every corner.
   * - L-6
     - The router's repair may buffer a bit line, or VREF, which carry analog levels.
     - low
     - dont_touch on the four bit lines and VREF in the block flow.
     - block/dont_touch.tcl. tests/test_block.py finds each latch's LOAD and BL on one net in the
       routed netlist, which a buffer on the bit line would split. No test reads VREF's net for a
       buffer; the Verilog bench on the routed netlist reads every bit.

Review of the random-bit latch
------------------------------

The random-bit study changes the plan's circuit of gsb_trng_1 (an equalized pair, a strength trim of
6 coarse and 7 fine bits in two footers, TRIM[12:0]), so a reviewer read the study, the CDL and the
bench before the cell is drawn, and ran short schematic decks of its own. Table 5 holds the findings;
the figures in the last column are from study/trng/results.

.. list-table:: Table 5. Findings on the random-bit latch
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T-1
     - The latch remembers its previous decision. The review found the balance at slow moved by about
       3 mV after a 2 ns reset, depending on which side had won.
     - high
     - The gating NANDs take CLK on the device next to their output, an NMOS on CLKN holds their inner
       node at VSS through the reset, and inverters separate them from the NOR SR latch, whose held
       bit loaded them. What remains is the footers' settling, which the reset time must cover: CLK
       stays low for at least 10 ns after a settled decision and 12.5 ns after a decision of 2 ns.
     - study/trng memory.csv: after a decision of 2 ns the difference between the two histories falls
       at slow from 3.3 mV after 2 ns to 0.140 mV (0.22 sigma) after 10 ns and 0.064 mV (0.10 sigma)
       after 12.5 ns. signoff/trngreset.toml: after a settled decision, at most 0.032 sigma after 10 ns
       at every crossing. The block holds CLK low for 12.5 ns and high for 37.5 ns between decisions,
       and the Verilog bench's model of the latch fails a low time under 10 ns.
   * - T-2
     - The pair draws current while CLK is low, the idle state: the review found 45 uA at typ and 100 uA
       at fast at an operating point, and study/trng supply.csv gives 34 uA on average over a 2 ns
       reset at typ.
     - high
     - The controller parks CLK high when no bit is wanted, since a resolved pair draws no current.
       The Liberty file must give both states' leakage.
     - The Liberty files give both states: 28.8 uA with CLK low and 52 nW with CLK high at typ
       (tests/test_liberty.py holds the first to an operating point). The block's clock for the latch
       is the inverted gated clock, high whenever trng_run is low (doc/block.rst); the bench catches
       the fault patch that drops the inversion.
   * - T-3
     - The bench measured fine steps at the centre's coarse code only, where they are smallest. At
       fast the step grows to 0.52 of the noise at coarse code 63 with the earlier fine unit.
     - high
     - The bench measures the fine codes at both ends of every carry, and the fine unit became
       0.15/4.2 um with a seventh fine bit. Measured at coarse codes 0, 31 and 63 on the schematic,
       the largest step lay at coarse code 63 at every corner, so the bench now measures there only,
       as the plan's budget asks.
     - signoff's trng_step on the extracted cell at every corner; the largest is 0.433 of the noise
       at fast. study/trng steps.csv gives 0.379 at coarse code 31 on the schematic.
   * - T-4
     - The fine range was only 1.5 coarse steps at the ends of the coarse code at slow, and the study
       took the fine range at the centre only.
     - medium
     - The seventh fine bit, and the overlap taken as the least fine range at coarse codes 0, 31 and
       63 over the largest coarse step of the sample.
     - study/trng overlap.csv, 10 mismatch samples at each corner.
   * - T-5
     - The charge is injected while the equalizer is still on. Injected at 130 ps instead of 60 ps it
       gives a fine step 8% larger.
     - medium
     - The bench injects the charge as the equalizer opens, when its NMOS gate CLKN falls through
       half the supply. A charge injected before is partly shared away, and one injected later meets a
       pair that has begun to regenerate, so any time gives a step at least as large as the one a
       difference frozen at the opening would need.
     - benches/trng.sp. The random-bit study (The bench) gives the steps of both cells injected at the
       clock's midpoint and at the opening.
   * - T-6
     - trng_cover runs only at typ, and the trim's reach is least at slow.
     - medium
     - The coarse legs became 0.15/5 um, which widens the reach by about 20%, and the study runs
       cover at every corner.
     - study/trng cover.csv, 200 samples at each corner.
   * - T-7
     - The fine trim is one-sided and compressive, and the plan's fine legs were to be long devices on
       the latch's own footer.
     - medium
     - Fine legs of long, narrow devices (0.15/4.2 um) sit on a strong footer below the coarse one,
       where they act by conduction with steps that fall by about 4 times over the range. On the weak
       footer the study found them irregular. The loop starts the fine code where the coarse search
       leaves margin on both sides.
     - study/trng README, trim tables; gusset_bits/trng_loop.py.
   * - T-8
     - Q is undefined before the first clock, and a start under 10 uV takes longer than a 2 ns high time
       at slow.
     - medium
     - The controller discards the first bit after power-up, and the high time covers the time in
       which Q settles for all but one decision in a million, 6.31 ns at slow on the drawn cell.
     - study/trng drawn_resolution.csv, on the extracted cell. The block drops the first bit after
       trng_run rises and after each change of TRIM and reads a decision 12.5 ns after it;
       block/timing.tcl times that path with 6.4 ns for the latch.
   * - T-9
     - Unequal wiring of TA and TB, or of GA and GB, moves the balance, about 2 mV a femtofarad on the
       latch nodes.
     - low
     - The layout draws both sides as mirror images.
     - tests/test_symmetry.py and `gusset-bits symmetry --cell gsb_trng_1`: TA/TB, GA/GB and DA/DB
       within 0.11% on the extracted cell (Table 6, D-4).
   * - T-10
     - Some of the study's results were stale and the loop's offset file had no writer.
     - low
     - All results were made again with the final sizes, and the offsets stage writes the file.
     - study/trng/Makefile.
   * - T-11
     - The latch kept its decision through the 12.5 ns reset at ss, 1.08 V, -40 C.
     - high
     - The equalizer's NMOS is 4 um, and a CLKN device clears each NAND's inner node.
     - signoff/trngreset.toml at every crossing, tests/test_trng_reset.py.
   * - T-12
     - Resolution times were documented 11 to 20% short, with starts taken from zero, not from the
       turning point.
     - low
     - The resolution runs start from the turning point, and the documents give Q's time.
     - study/trng resolution.csv and drawn_resolution.csv.

Review of the drawn random-bit latch
-----------------------------------

The trim's 253 legs do not fit the template as drawn for the other cells, so the drawing of gsb_trng_1
departs from it, and a reviewer read the proposed floorplan before it was built. Table 6 holds the
findings. The departures are these. The legs stand vertical in regions without NWell, and their
channels pass under the middle rail. The cell ties its own wells under its rails, since no tap beside a
cell over 128 um wide could meet LU.a and LU.b in its middle, and it ends in a tie column like gsb_tap2h at both
sides. Six trim lines cross the core on Metal3. The plan's template (every other cell tapless, no
Activ under the rails, pins on Metal1 or Metal2) does not yet say so.

.. list-table:: Table 6. Findings on the drawing of the random-bit latch
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D-1
     - The extracted netlist holds every trim leg as its own device, about 300 MOS against 71 CDL
       instances, so a transient costs about six times the CDL's. With the bisection a cover
       sample would cost about 38 s against the plan's cap of 2.0 s.
     - high
     - The bench interpolates its turning points (8 transients a sample instead of 18, a corner run
       35 instead of 654). Merging the parallel legs in the bench was not done, since the kit's
       mismatch draws one width error for a device with m and so would change the statistics.
     - tests/test_trng_bench.py holds the new searches to the decision itself. The cost a sample on
       the drawn cell stays over the cap and stands on signoff/pending.
   * - D-2
     - The legs' bottom bar put its contacted Metal1 0.21 um from the 0.44 um rail, which M1.e flags
       for runs over 1 um.
     - medium
     - The bar's height comes from M1.e in the rule table, 0.01 um higher.
     - signoff's drc on gsb_trng_1.
   * - D-3
     - A Metal2 bus of trim lines across the core would switch beside TA and TB and block the
       block's vertical Metal2 tracks.
     - medium
     - The trim inverters stand at the right end and the six TRIM lines cross the core on Metal3,
       in pairs at equal distances above and below the cross-coupling. The reviewer proposed
       inverters in mirrored pairs beside the axis; they would still send half the lines across the
       axis, so the simpler row at the end was kept. The lines change only when the controller moves
       the code, which the block keeps off the decision edge (R4-4).
     - The symmetry check's capacitance pairs on the extracted cell. The block moves TRIM at a rising
       edge, 12.5 ns before a decision, and the bench's model of the latch fails TRIM moving within
       10 ns of a rise.
   * - D-4
     - The mirror window holds only when no device shape crosses its edge on one side, and TA/TB
       alone does not show unequal wiring on the footers or the gating outputs.
     - medium
     - Both coarse arrays end at the window's edges, the fine legs' bar joins side A's in Metal1
       only, and the devices on the axis are drawn symmetric. The check compares TA/TB, GA/GB and
       DA/DB; HA/HB differ by design, since the fine legs hang on HA.
     - tests/test_symmetry.py: the built cell passes, and a copy with MNA moved by one site fails.
   * - D-5
     - A tie strip contacted only at its ends is flagged by LU.d1 past 12 um.
     - low
     - Every tie strip has a contact on every routing track.
     - signoff's drc on gsb_trng_1.
   * - D-6
     - The cell departs from the plan's template, and at 130.56 um it is wider than the block's tap
       pitch.
     - low
     - The departures are written above and in the README; the block's floorplan must place the cell
       and its neighbours' taps by script.
     - The plan's text is not the project's to change. block/floorplan.tcl places the cell between two
       taps, and signoff's routed check passes DRC on the block.

Findings of the fourth review
-----------------------------

Table 7 holds the findings of the plan's fourth review (R4-1 to R4-5), which ran the landed read path
outside the specification's corners. The figures come from `signoff sim signoff/readpath.toml` on the
drawn cells of the change that built the fixes. signoff/readpath.toml adds the kit's skewed sections sf
and fs at each corner's supply and temperature, and 1.08 V at -40 C for ss, sf and fs, to the
specification's three corners. The README gives the full table.

.. list-table:: Table 7. Findings R4-1 to R4-5
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - With .nodeset, gmin stepping settled every bit between its states at fs (Q = QB near 0.5 V),
       so pufread's stored 1 read as a miss of -258 to -397 mV at the three fs points.
     - high
     - pufread and pufsense set the stored values with .ic, on the read bits' far node QB and on both
       nodes of every other bit, with the word lines as in use, and print each read bit's state at the
       end of the run. Forcing Q of a read bit as well would start its bit line at the rail's level,
       0.2 V above its read level at typ, so Q is left to the operating point.
     - tests/test_pufsense.py: at typ, pufread and pufsense print every read bit's state as it was
       set. At all twelve points of signoff/readpath.toml every state holds.
   * - R4-2
     - The spec rows' share of CI does not close at the first per-sample caps.
     - high
     - Caps a sample on one core: pufread 2.0 s and the other benches as they are built. pufread
       starts with RE_N low, and only pufsense includes VREF's settling.
     - pufread costs 2.5 to 3.0 s a sample on one core (ngspice alone, the least of each of three
       series of runs), over its cap; it stands on signoff/pending with its cause. The other benches' caps come with their steps.
   * - R4-3
     - At fs, 1.08 V, -40 C the stored-1 margin with four latches' kickback was 68 mV nominal, and
       under mismatch 7 of 60 samples fell under 50 mV.
     - medium
     - The cause is the kickback: four latch inputs lifted VREF by 136 mV in a read against 81 mV on a
       bit line. gsb_refgen_1 became three units (Table 8), which brings VREF's kick down to 58 mV.
       pufread's stored-0 margin is now also taken during the kickback, as the stored-1 margin is.
     - 200 samples at fs, 1.08 V, -40 C, the worst of the twelve points: margin_mv mean 120.5 mV,
       sigma 11.3 mV, least 74.9 mV; at ss, 1.08 V, -40 C mean 125.5 mV, sigma 6.7 mV, least
       85.7 mV (the README).
   * - R4-4
     - A decoupling capacitor cannot remove a data-dependent dip at the random-bit latch.
     - medium
     - No data-dependent switching on the latch's decision edge; gsb_trngcap_1 only smooths the
       latch's own draw.
     - The latch decides in alternate cycles, every register whose next value depends on the bits
       holds through each decision edge, and the latch pauses for a whole readout (doc/block.rst,
       Random bits). The Verilog bench fails a readout edge within 2 ns of a decision and, on a
       gate-level netlist, a bit-dependent register with D unlike Q at a decision (Table 10, K-1).
       The run beside a switching flip-flop comes with gsb_trngcap_1; on signoff/pending.
   * - R4-5
     - At sf, 1.08 V, 125 C the stored-1 read took 1.55 ns, over sense_delay's 1.0 ns.
     - low
     - The block's timing takes the worst sense delay of the locked and skewed runs. The three-unit
       reference takes the read from 1.64 to 1.18 ns; the rest is the PMOS input pair's small gate
       drive with VREF at 0.65 V and VBL1 at 0.84 V on a 1.08 V supply, which the latch must fix in a
       change of its own.
     - pufsense at the twelve points: 1.175 ns at sf, 1.08 V, 125 C, the only point over 1.0 ns, and
       1.001 to 1.464 ns over 200 mismatch samples there, every value read correctly. The routed
       block's timing (block/timing.tcl) takes 1.464 ns, since OpenSTA's read_sdc refuses assigned
       delays; the latch's miss is on signoff/pending.

Review of the reference's scaling
---------------------------------

Making gsb_refgen_1 three units changes the plan's reference, so a second reviewer read the proposal,
with its nominal runs of one, two and three units, before it was drawn, and ran 60 to 200 paired
mismatch samples of its own on hand-edited netlists. Table 8 holds the findings.

.. list-table:: Table 8. Findings on the reference's scaling
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-1
     - Under mismatch the stored-1 margin's spread comes from the bit line, not the reference:
       sigma(VBL1) was 19.7 mV at fs, 1.08 V, -40 C for one, two or three units alike.
     - high
     - None in the reference. The bit line's own spread is a property of the bit and the column's
       load.
     - The 200-sample run at fs, 1.08 V, -40 C on the drawn cell (R4-3): margin_high sigma 17.9 mV.
   * - S-2
     - The stored-1 margin's sigma at typ (28.3 mV over 200 samples with one unit) sits close to
       read_margin_sigma's 30 mV, and the bit line sets most of it.
     - high
     - Three units take about 8% off it in the reviewer's paired samples. No size of reference removes
       the rest. Since pufread now takes the stored-0 margin during the kickback too (S-4), margin_mv is
       the smaller of two margins, and at typ it is mostly the stored-0 margin, whose spread is VREF's.
     - signoff's spec check over 200 samples at typ: read_margin_mean 305.9 mV and read_margin_sigma
       13.5 mV. The stored-1 margin alone, from the same samples' logs, has a sigma of 25.6 mV.
   * - S-3
     - Two units would give most of the gain at two thirds of the added area and current.
     - medium
     - Three units were kept for the balanced kickback (both dynamic margins 127 and 128 mV at fs,
       1.08 V, -40 C) and the faster read at sf.
     - The study's nominal runs of one, two and three units (doc/read_path.rst).
   * - S-4
     - With VREF's kick smaller, the stored 0 carries the kickback, while pufread's margin_low was
       static.
     - medium
     - pufread takes margin_low as the least VREF - VBL0 from the edge until the latches decide.
     - benches/pufread.sp; read_margin_low in signoff's spec check.
   * - S-5
     - The tamper sensor's reference reuses "the pull-up path against a load 1.5 times wider"; three
       units would triple its current, and the load-ratio fault would then have to change three
       fingers.
     - medium
     - The tamper sensor's reference is one unit, and its fault patches the sensor's own load.
     - gsb_tamper_1 and its fault come with step 6; on signoff/pending.
   * - S-6
     - The load-ratio variants, the layout's guards and the tests assumed one load finger.
     - medium
     - --load-ratio sets the width of each of ML's three fingers, 0.3 um times the ratio.
     - tests/test_refgen.py: ratios 1.0, 1.5 and 3.2 give 0.9, 1.35 and 2.88 um of load, and the
       refusals name the finger.
   * - S-7
     - One strip sharing VREF pads between units would change the inner fingers' diffusion, and MC
       drawn as before would take about 120 um2.
     - medium
     - Three identical strips with their own end pads; MC as ten fingers of 1.2/1.0 um in both PMOS
       bands, 90.72 um2 in all.
     - tests/test_refgen.py: all twelve replica fingers of the default cell and of three variants have
       the bit's w, l, ad, as, pd and ps.
   * - S-8
     - The slow stored-1 read at sf, 1.08 V, 125 C is not fixed by the reference.
     - medium
     - Listed; the block's timing takes the worst sense delay.
     - As R4-5.
   * - S-9
     - One minimum Metal1 wire carrying the three units' 235 uA at fast would pass the kit's Metal1
       limit of 1 mA/um.
     - low
     - Each unit has its own VDD and VSS wires; the VREF straps carrying all three units' current
       are two Metal2 widths wide.
     - The drawn cell. No check of current density was run.
   * - S-10
     - The plan quotes the reference's enable time and current for one unit.
     - low
     - The README gives the three-unit figures at every point. The plan's text is not the project's
       to change.
     - benches/refgen.sp at the twelve points (the README).
   * - S-11
     - Mismatch runs on netlists with m = 3 would understate the reference's spread, since the kit
       draws width and length once a device.
     - low
     - Mismatch runs only on the extracted drawn cell, whose fingers are separate devices.
     - The 200-sample runs of R4-3.

Findings of the block's flow
----------------------------

The first runs of the block's flow found what Table 9 holds. No reviewer's report lies behind these
rows; each failing case is what the flow or signoff printed.

.. list-table:: Table 9. Findings of the block's flow
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B-1
     - The router found no access to gsb_pufcell_1's RWL_N (DRT-0073). The pin was a Metal1 stub
       between LBL's Metal2 and Q's, 0.43 um apart, where no Via1 with its Metal2 fits, and a via
       pad below the rail would not clear the PMOS strip's via pads.
     - high
     - The cell has one more site, 3.36 um and 25.40 um2. RWL_N is a Metal2 pin at the second track
       (x = 0.72 um) on a via beside its gate contact. The contact and the PMOS strips sit 0.025 and
       0.045 um lower, so that the via's Metal1 clears the rail and the strip's via pads by M1.b. Q's Metal2 moves to x = 1.13 um to clear it,
       and the dummy's tie to VDD gets the mirror image of the pin, so that Q and QB keep the same
       wiring.
     - `make block` routes every pin. signoff's drc, abutment, lvs, lef and original pass on the cell,
       the symmetry check finds Q and QB 0.36% apart, and tests/test_build.py builds the variants.
   * - B-2
     - The platform's power grid joins the Metal1 rails to TopMetal1 with via stacks through every
       metal. Where a stripe crossed a project cell the stack's Metal2 shorted Q of a bit to VDD, and
       signoff's routed check failed LVS and M2.b.
     - high
     - block/power_grid.tcl removes the stacks and their patches on Metal2 to Metal5 over the
       project's cells after the grid is made, except over the taps. Those rows' rails reach the grid
       through the row and the core ring.
     - signoff's routed check: LVS matches and DRC is clean.
   * - B-3
     - The flow's dead-logic step removed the array, which drives no output of the block, and
       instances marked dont_touch are left out of the flow's global power connections (ODB-0383).
     - medium
     - block/dont_touch.tcl marks the cells before the dead-logic step; block/floorplan.tcl releases
       them once they are placed. The bit lines and VREF stay marked.
     - signoff's routed check: every cell is in the GDS and LVS matches.
   * - B-4
     - OpenSTA's read_sdc refuses set_annotated_delay and set_assigned_delay, so the SDC cannot carry
       the latches' real delays.
     - low
     - block/timing.tcl sets them on the routed block and times it at the slow and fast corners.
     - build/block/timing.txt from `make block`.
   * - B-5
     - With RWL_N on Metal2, RWL_N and LBL lie 7% apart in capacitance at typ, inside the 10% that the
       Liberty comparison allows, so that comparison would no longer catch the two pins exchanged.
     - low
     - None yet; a listed miss.
     - test_bit_pins_are_not_exchanged in tests/test_liberty.py, marked as an expected failure; on
       signoff/pending.
   * - B-6
     - The flow's clock tree leaves its root buffer clkbuf_0_clk_regs driving 16 level buffers against
       the kit's default_max_fanout of 8 (the flow's final report). Slew and capacitance are within
       their limits.
     - low
     - None yet. CTS_CLUSTER_SIZE = 8 left the same tree, in a run outside CI.
     - The flow's final report; on signoff/pending.

Review of the block
-------------------

A second reviewer (a helper) read the block's design note, RTL, SDC, timing script, floorplan and
bench, ran the bench with single-line mutants of the RTL and probed the routed netlist, before the
figures in the README were taken. Table 10 holds its findings.

.. list-table:: Table 10. Findings of the review of the block
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K-1
     - A kit flip-flop switches its master latch at clk's falling edge when its D differs from its Q.
       The ones counter's D was ones + Q of the latch, so after a counted 1 its masters switched at
       the next decision edge and after a 0 they did not (ones[0] at 2,054 of 2,064 decisions after a
       1 and 7 of 2,049 after a 0 on the routed netlist).
     - medium
     - The latch decides in alternate cycles; a plain register reads its Q, and every register that
       depends on the bits updates only under an enable that is high between two decisions.
     - The bench's register check (block/bench/registers.py) on the Yosys-mapped RTL in the tests and
       on the routed netlist in `make block`; the fault block_counts_at_decision fails it.
   * - K-2
     - The bench passed a block whose RE_N never rose after a readout.
     - medium
     - The bench checks RE_N high whenever the block is idle.
     - The fault block_re_n_stays_low.
   * - K-3
     - The bench passed trng_bit stuck at 0, and the test's pattern read a share of 0.0000 as a pass.
     - medium
     - The bench fails a share of ones outside 0.5 +/- 0.031 among 4,096 delivered bits.
     - The fault block_trng_bit_stuck, and cases just inside and past the bound.
   * - K-4
     - block/timing.tcl exited 0 with a negative slack, and no check held the latch's 10 ns reset.
     - medium
     - The script fails on a negative setup, hold or pulse-width slack or a slew or capacitance
       violation, and the SDC sets a least low time of 10 ns on the latch's CLK.
     - tests/test_block.py: a 10 ns period fails, and least low times of 12.4 and 12.6 ns pass and
       fail.
   * - K-5
     - The fixed fine start code of 22 gave a largest output bias of 0.0085 to 0.0101 at fast over four
       seeds of the loop's model, over the 0.008 on which the window length rests; 23 gave 0.0073 to
       0.0080 and was no worse at typ or slow.
     - medium
     - The fine code after reset is 23.
     - The reviewer's runs of gusset_bits/trng_loop.py, outside CI; the bench checks the code after
       reset.
   * - K-6
     - The readout during the calibration fell after the coarse search, so a pause of the search was
       never run.
     - low
     - The bench's second readout now falls in the third search window.
     - The bench checks coarse steps before and after it and TRIM unchanged across every readout.
   * - K-7
     - Neither bit drop was tested, and the note's reason for the first drop did not hold.
     - low
     - The latch model returns x for a decision within 25 ns of a change of TRIM; the note gives the
       reasons as they stand.
     - The fault block_no_settling_drop.
   * - K-8
     - The RTL bench could not see the word lines' reset gating, since the reset also clears the row
       selects.
     - low
     - The bench forces the row selects high during reset.
     - The fault block_word_line_reset_ungated.
   * - K-9
     - The note named set_annotated_delay, which this OpenSTA lacks, claimed tap gaps of one column in
       every row and placement by name for cells that the placer places.
     - low
     - The note says that the flow's write_sdc drops assigned delays, that the random-bit latch ties
       its own wells between two taps, and which cells the floorplan places.
     - doc/block.rst.

Open rows
---------

Every row of these tables that is not covered yet stands on signoff/pending, the project's list of
unmet items. A row leaves that list when the test or run named here covers it, and these tables are
updated in the same change.
