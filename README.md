# gusset-bits

gusset-bits generates double-height (7.56 um) PUF, random-bit and tamper-sensor cells for IHP SG13G2.
The cells sit in pairs of 3.78 um sg13g2_stdcell rows (VSS, VDD, VSS from bottom to top) on the site
GsbSite2H, abut the kit's cells, and are routed by OpenROAD. Each cell is drawn by its own klayout.db
script from one rule table, rules/sg13g2.csv, with no PCell and no kit cell.

## Set-up and tests

    make lib
    make test

`make lib` builds every cell that exists, its LEF and its extracted netlist (`signoff extract`), then
characterises the cells at the three corners of the specification and writes the Verilog specify
includes, all under build/. `make test` runs the rules check, `make block` (the readout block through
OpenROAD-flow-scripts, its timing and its Verilog bench on the routed netlist), the tests and then
`signoff run signoff/gusset.toml`, and fails unless the rules check and the block's bench pass and the
verdict is SIGNOFF PASS or SIGNOFF OPEN. Each target first makes .venv from $PYTHON_EXE (a Python with the klayout module)
with --system-site-packages and installs the package with its dependencies, liberty-parser and numpy,
and its test extras. CI runs `bash .ci/run`, which checks the machine's tools, runs `make lib`,
`make block` and `make test` and prints the verdict and signoff/pending. After a change to a layout or a circuit,
`make views` copies the rebuilt LEF, Liberty and specify includes over the committed ones, which
signoff's rebuilt check holds to the rebuilt views.

The project needs these tools of the machine:

| tool | use |
| --- | --- |
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, Liberty and specification checks |
| KLayout's Python module, in $PYTHON_EXE | drawing the cells and reading layouts |
| $PDK_ROOT/ihp-sg13g2 | layer table, device limits, the kit's cells and DRC deck for the rules check, and the decks that signoff runs |
| Magic and Netgen | run by signoff for LVS and extraction |
| ngspice | characterisation and the tests' second simulations; signoff runs it for its own checks |
| OpenROAD-flow-scripts in $FLOW_HOME, with openroad and Yosys | the readout block's flow, its timing and its CDL netlist |
| Icarus Verilog (iverilog, vvp) | the readout block's Verilog bench |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The library ends SIGNOFF OPEN while
signoff/pending lists unmet items, and it lists every cell, row and fault of the plan not built yet.

## Cells

| cell | what it is | ports | size (um) | area (um2) |
| --- | --- | --- | --- | --- |
| gsb_pufcell_1 | PUF bit: cross-coupled pair read through a PMOS transfer gate onto LBL, a dummy PMOS on QB | RWL_N LBL VDD VSS | 3.36 x 7.56 | 25.40 |
| gsb_pufsa_1 | sense latch: a StrongARM stage with a PMOS input pair, a NOR SR latch holding Q while CLK is low, and the column's bit-line load on its own pin LOAD | BL BLB CLK LOAD Q VDD VSS | 7.20 x 7.56 | 54.43 |
| gsb_refgen_1 | read reference: three copies of the bit's pull-up path, whose transfer gates RE_N drives, against a load NMOS 1.5 times the bit line's load for each, with a reservoir PMOS capacitor on VREF | RE_N VREF VDD VSS | 12.00 x 7.56 | 90.72 |
| gsb_tap2h | n-tap to VDD under the middle rail, substrate taps to VSS under both outer rails | VDD VSS | 0.96 x 7.56 | 7.26 |
| gsb_trng_1 | random-bit latch: a cross-coupled pair equalized while CLK is low and released to decide on thermal noise when it rises, a NOR SR latch holding Q, and its whole trim of 6 coarse and 7 fine strength bits | CLK TRIM[12:0] Q VDD VSS | 130.56 x 7.56 | 987.03 |

For comparison, the kit's sg13g2_dfrbpq_1 takes 48.99 um2, so one bit with its share of a tap every
38.4 um, 26.0 um2, is just over half a flip-flop, and the random-bit latch with its trim about twenty. The areas are
signoff's figures from the CI runs recorded below.

gsb_pufcell_1 holds one finger of each device in each half, so each device straddles the middle rail.
The QB side is the mirror image of the Q side on the device layers. Its devices are sg13_lv_nmos and
sg13_lv_pmos of 0.3/0.13 um in two fingers of 0.15 um. The dummy PMOS on QB has its gate at VDD and its
source at VSS, so that it leaks as the transfer gate does towards the low bit line. LBL is a Metal2 pin at
x = 0.24 um and RWL_N a Metal2 pin at x = 0.72 um in the lower half. The cell is one site wider than its
devices need, which leaves room on Metal2 for RWL_N's pin between LBL and Q; as a Metal1 stub there the
router could not reach it (the design review table, Table 9). The dummy's tie to VDD carries the pin's
mirror image, so that Q and QB keep the same wiring.

gsb_pufsa_1 compares the bit line BL with the reference BLB when CLK rises and holds the result on
Q until the next rising edge; Q is 1 when BL lay above BLB. Its input pair is PMOS, since in use both
inputs sit well below the middle of the supply (a stored 0 near 0 V, VREF near 0.4 V, a stored 1 near
0.77 V at typ). Each input device is 3.0/0.2 um, which the kit's mismatch parameters put at 4.0 mV of
threshold-difference sigma, against a Pelgrom estimate of 16.0 mV for the bit (doc/read_path.rst). The
lower half holds the StrongARM core, whose two sides are mirror images on the device layers about
x = 3.75 um, with the load to its left. The upper half holds the tail, the clock inverter, the NOR latch
and the output inverter. All pins are on Metal2: LOAD at x = 0.24 um and BL at 0.72 um in the lower half,
BLB at 6.48 um in the lower half, CLK at 0.24 um and Q at 6.48 um in the upper half. The column joins
LOAD to BL. The load sits on its own pin because it draws DC current while the bit line is high, and
signoff's charge-over-swing capacitance of such a pin cannot agree with any Liberty value (the design
review table, DR-6).

| at typ, 97 ps input slew, 23.4 fF | gsb_pufsa_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- |
| area (um2) | 54.43 | 48.99 |
| CLK to Q, Q rising (ns) | 0.352 | 0.260 |
| CLK to Q, Q falling (ns) | 0.450 | 0.247 |
| internal energy of a CLK rise that switches Q, rising / falling (fJ) | 33.1 / 33.8 | 25.1 / 26.1 |
| leakage, mean of the listed states (pW) | 583 | 511 |
| CLK capacitance (fF) | 3.16 | 2.77 |

Both columns come from the typical Liberty files, ours (lib/) and the kit's. The latch's falling Q is the
slower edge because it passes two NOR gates in turn. Liberty judges the latch at full swing, as signoff
checks it. At the column's real levels, four latches clocked together on one reference (the pufsense
bench, below) give a CLK to Q of 0.461 ns at typ, 0.726 ns at slow and 0.306 ns at fast, the slower of
the two stored values, into 23.4 fF with a 97 ps clock. The block's timing takes the worst of these and
of the skewed runs below.

gsb_refgen_1 is three units of the reference in parallel. VREF carries four latch inputs where a bit
line carries one, so the reference needs about three bit lines' worth of capacitance to share their
kickback evenly, and as much more drive to settle in the same time. Each unit's replica is one strip in
the lower PMOS band with pads VREF, X, VDD, X and VREF: two fingers of MPT and two of MP1, each
0.15/0.13 um, on the bit's pads and pitch, so that every extracted replica finger has the bit's w, l,
ad, as, pd and ps. MP1's gates go to VSS. MPT, the copy of the bit's transfer gate, has its gates on
RE_N through a second poly bar under the strips. With RE_N low the cell reads as before. With RE_N high
MPT is off, the load holds VREF at VSS and the cell draws leakage only. Each unit has its own wires to
VDD and VSS. The load ML is three fingers of 0.45/1.0 um at the lower right, each 1.5 times the column's
load. The reservoir MC has ten fingers of 1.2/1.0 um, eight in the upper PMOS band and two below the
middle rail, 12 um2 of gate in all. RE_N is a Metal2 pin at x = 0.72 um and VREF at x = 7.44 um. Both
outer rails carry pSD, as the kit's cells do, since a one-site kit cell between two cells without it is
left with a rail piece under the area of pSD.k.

### Read path

pufread reads a stored 1 and a stored 0 on two columns of eight bits with the latch's load, against
gsb_refgen_1 with RE_N low, with four latches on VREF clocked together. The levels are taken before the
clock edge, and each margin is the least difference from the edge until the latches have decided, so
both include the kickback. pufsense reads four columns at once, two storing 1 and two storing 0, at
their real levels; RE_N starts high, with VREF at VSS, and falls 10 ns before CLK rises, so its reads
include VREF's settling. Both benches set the stored values with .ic and print each read bit's state at
the end of the run. benches/refgen.sp gives the reference's enable time (RE_N's midpoint to VREF within
5 mV of its final level, with four latch inputs on VREF) and its supply current with RE_N low and high.

signoff/readpath.toml adds to the specification's three corners the kit's skewed sections sf and fs at
each corner's supply and temperature, and 1.08 V at -40 C for ss, sf and fs. The table is from
`signoff sim signoff/readpath.toml BENCH --samples 0` for pufread, pufsense and refgen on the drawn cells
of the change that added it, nominal runs without mismatch. Every read bit kept its state at every
point, and pufsense read every value.

| point | VBL1 (V) | VREF (V) | margin_high (mV) | margin_low (mV) | CLK to Q, stored 1 / stored 0 (ns) | enable time (ns) | current, RE_N low (uA) | current, RE_N high (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 0.773 | 0.411 | 328 | 310 | 0.425 / 0.461 | 2.87 | 135.2 | 1.74 |
| slow_1p08V_125C | 0.708 | 0.370 | 307 | 284 | 0.671 / 0.726 | 5.00 | 64.8 | 0.67 |
| fast_1p32V_m40C | 0.848 | 0.458 | 354 | 340 | 0.277 / 0.306 | 1.93 | 235.2 | 5.38 |
| sf_1p20V_25C | 0.889 | 0.545 | 303 | 426 | 0.511 / 0.455 | 4.49 | 147.3 | 2.05 |
| sf_1p08V_125C | 0.844 | 0.653 | 164 | 534 | 1.175 / 0.557 | 6.13 | 89.5 | 6.31 |
| sf_1p32V_m40C | 0.953 | 0.479 | 425 | 360 | 0.336 / 0.372 | 2.73 | 208.7 | 1.99 |
| fs_1p20V_25C | 0.571 | 0.322 | 235 | 234 | 0.412 / 0.470 | 2.19 | 118.7 | 2.07 |
| fs_1p08V_125C | 0.635 | 0.370 | 242 | 283 | 0.543 / 0.573 | 4.03 | 76.4 | 2.54 |
| fs_1p32V_m40C | 0.582 | 0.318 | 254 | 226 | 0.324 / 0.379 | 1.49 | 174.5 | 2.10 |
| ss_1p08V_m40C | 0.353 | 0.188 | 159 | 126 | 0.616 / 0.793 | 1.69 | 78.3 | 0.22 |
| sf_1p08V_m40C | 0.757 | 0.331 | 392 | 245 | 0.505 / 0.584 | 2.72 | 123.8 | 0.85 |
| fs_1p08V_m40C | 0.325 | 0.193 | 127 | 128 | 0.502 / 0.623 | 1.44 | 93.2 | 0.76 |

CLK to Q is into 23.4 fF with a 97 ps clock. The reference settles within the block's 10 ns at every
point, and it draws its current only while RE_N is low, 162 uW at typ. The typical Liberty's leakage
with RE_N low, 162.2 uW, agrees with the bench's 135.2 uA at 1.2 V, a second simulation of that figure. The smaller margin is least at
the two cold, low-supply points, and 200 mismatch samples of pufread were run at both
(`signoff sim signoff/readpath.toml pufread --corner CORNER`, same cells):

| point | margin_mv mean (mV) | sigma (mV) | least (mV) | margin_high sigma (mV) | least margin_high (mV) |
| --- | --- | --- | --- | --- | --- |
| fs_1p08V_m40C | 120.5 | 11.3 | 74.9 | 17.9 | 74.9 |
| ss_1p08V_m40C | 125.5 | 6.7 | 85.7 | 27.8 | 85.7 |

Every sample's margins stay over 50 mV at both points. At fs_1p08V_m40C the goal's formula,
mean - 4 x rss(sigma, 10 mV), gives 120.5 - 4 x 15.1 = 60.2 mV, over its 50 mV. Note that margin_mv is
each sample's smaller margin; the stored-1 margin alone has a sigma of 17.9 mV there, which the bit
line's own spread sets, and no size of reference changes it (the design review table, S-1).

The slowest read of these runs is a stored 1 at sf_1p08V_125C, 1.175 ns nominal, over sense_delay's
1.0 ns. There the PMOS input pair sees VREF at 0.65 V and VBL1 at 0.84 V on a 1.08 V supply, so its
gate drive is small. 200 mismatch samples of pufsense at that point
(`signoff sim signoff/readpath.toml pufsense --corner sf_1p08V_125C --samples 200`) all read correctly,
with CLK to Q from 1.001 to 1.464 ns and a sigma of 0.101 ns. The routed block's timing therefore takes
1.464 ns, the worst of all runs, for the sense latch's delay (Readout block, below); the latch's miss
stands on signoff/pending.

At the specification's corners, in the CI runs recorded below, the locked read rows pass: the smaller
margin over 200 samples at typ has a mean of 305.9 mV and a sigma of 13.5 mV, against the
specification's 100 mV and 30 mV. Both margins are now taken during the kickback, and the stored-0
margin, whose spread is VREF's, is the smaller one in 130 of the 200 samples. The stored-1 margin alone,
read from the same samples' logs, has a mean of 324.3 mV and a sigma of 25.6 mV, which the bit line's
spread sets (28.3 mV with the reference of one unit). A stored 0 leaves its bit line under 10 uV.

### Random-bit latch

gsb_trng_1 draws the circuit that the random-bit study settled (study/trng/README.md), the hand-written
cells/gsb_trng_1/gsb_trng_1.cdl: a cross-coupled pair whose nodes are shorted at the trip point while
CLK is low and decide on thermal noise when it rises, gating NANDs and inverters into a NOR SR latch,
and the whole trim. The equalizer's NMOS is 4 um and its PMOS 2 um, and an NMOS of 0.15/0.5 um on
CLKN holds each NAND's inner node at VSS while CLK is low, so that the reset clears the previous
decision with slow transistors at 1.08 V and -40 C, where the equalizer's devices sit near their
threshold (below). Six coarse bits TRIM[5:0] move legs of 0.15/5.0 um between the two sides'
weak footers, and seven fine bits TRIM[12:6] add legs of 0.15/4.2 um to side A's strong footer. Q is
high when TA won, and holds while CLK is low.

The 253 legs, each its own device, set the cell's size. From left to right the cell holds a tie column,
the fine legs, the coarse legs of side A, the core, the coarse legs of side B, the six trim inverters
and a tie column. The legs stand vertical in regions without NWell, with their channels under the
middle rail. The core and the inverters hold their NMOS under the middle rail and their PMOS over it,
in NWell islands. The equalizer's NMOS lies on the axis as three fingers of 1, 2 and 1 um, and each
discharge device stands on its NAND's inner pad turned by 90 degrees. No tap beside a cell this wide
could reach its middle within LU.a and LU.b, so the cell ties its own wells: substrate ties run under
both VSS rails along its whole width, each NWell island has an n-tie, and both ends are tie columns
like gsb_tap2h. The edges are the template's, and
signoff's abutment check passes the cell beside the kit's cells and ours in every flip. These
departures from the plan's template are written in the design review table, Table 6.

The coarse legs of both sides and the core between them are drawn once for side A and mirrored for
side B. On the cell built at d9f2a4e, `gusset-bits symmetry --cell gsb_trng_1` finds their device
layers mirror images about the core's axis, and the extracted wiring of TA and TB, GA and GB, and DA
and DB equal within 0.15%. The six TRIM lines cross the core on Metal3, in pairs at equal distances above and below the cross-coupling
of TA and TB, and CLK has a pin shape on each side of the axis, so that both nodes see the same
wiring. TRIM[12:6] have their Metal2 pins beside the fine legs' gate contacts, TRIM[5:0] beside the
coarse legs of side A, CLK on both sides of the core's axis and Q on side B of the core.

| at typ, 97 ps input slew, 23.4 fF | gsb_trng_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- |
| area (um2) | 987.03 | 48.99 |
| CLK to Q with the trim at an end, Q rising / falling (ns) | 0.927 / 1.195 | 0.260 / 0.247 |
| CLK capacitance (fF) | 11.7 | 2.77 |
| TRIM capacitance, coarse TRIM[0] to TRIM[5] / fine TRIM[6] to TRIM[12] (fF) | 31 to 289 / 8 to 448 | |
| static power with CLK low / high (the Liberty's states) | 34.5 uW / 49 to 53 nW | 511 pW |

Both columns come from the typical Liberty files. The CLK to Q arc is measured with TRIM all 0 (Q
rises) or all 1 (Q falls), where the trim alone decides; near balance, in use, a decision takes the
resolution time below in addition (doc/characterise.rst).

Signoff's trng bench runs on the extracted cell at every corner and over 200 mismatch samples at typ.
It injects its charge as the equalizer opens, when CLKN falls through half the supply (study/trng/README.md,
The bench). Its figures, from `signoff sim signoff/gusset.toml trng` on the cell of d9f2a4e, stand beside
the same bench on the schematic (`--schematic`):

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| node capacitance, drawn / schematic (fF) | 30.64 / 28.30 | 30.31 / 27.48 | 29.70 / 28.29 |
| kT/C noise sigma, drawn (mV) | 0.518 | 0.602 | 0.466 |
| balance at the centre code, nominal devices (mV) | 0.719 | 0.602 | 1.066 |
| largest fine step over the noise sigma, drawn / schematic (at most 0.5) | 0.148 / 0.136 | 0.082 / 0.075 | 0.346 / 0.310 |
| least cover over 200 samples, drawn / schematic (at least 1) | 1.62 / 1.38 | | |
| one decision in a million, drawn: TA and TB half the supply apart / Q at half the supply (ns) | 3.38 / 3.68 | 5.76 / 6.31 | 2.13 / 2.28 |

The resolution times are from the study's drawn stage (`make -C study/trng drawn`), at the centre code
with Q into 5 fF, from CLK's midpoint for a start drawn from the kT/C noise about the code's turning
point. So is the energy:
clocked 10 ns low and 5 ns high, 66.7 Mbit/s, the drawn cell takes 0.451 pJ a bit at typ when Q keeps
its value and 0.485 pJ when it changes, 30 to 32 uW, of which 0.37 pJ is the low phase. The study's
estimate from a 2 ns reset scaled linearly is 25% higher; a second calculation from the held currents
agrees with the drawn cell's clocked figure within 1%.

The reset must clear the previous decision wherever the chip runs. benches/trng_reset.py starts the
extracted cell from a held decision of each sign, holds CLK low and finds the balance at release as the
trng bench does, and signoff/trngreset.toml runs it at every crossing of 1.08, 1.2 and 1.32 V with -40,
25 and 125 C at tt, ss and ff, and at ss, 1.08 V, -30 C. Its row holds the difference between the two
balances to 0.14 of the kT/C sigma, the reset that the random-bit study accepted, and
tests/test_trng_reset.py runs it at ss, 1.08 V, -40 C and -30 C in CI. On the cell of d9f2a4e the
largest difference after the block's 12.5 ns is 0.0062 of the sigma at the 28 points and 0.021 over 20
mismatch samples at ss, 1.08 V, -40 C; after 10 ns it is 0.032, and after 5 ns 20 of the 28 points
exceed 0.14 (study/trng/README.md, The drawn cell's reset).

The controller must hold CLK low for at least 10 ns after a settled decision, as in the readout block,
where CLK is high for 37.5 ns between decisions; after a decision of only 2 ns it must hold CLK low for
12.5 ns (the random-bit study, Memory of the previous bit). It must hold CLK high for at least 6.4 ns
at slow, so that Q has settled for all but one decision in a million, and park CLK high between bits,
since the cell draws 28.8 uA at typ while CLK is low (the typical Liberty). After a change of the code
it must wait for the coarse legs' gates to settle: the characteriser's capacitance runs find TRIM[5]
still drawing charge some nanoseconds after its edge, and take its charge over 4.2 ns at typ for that
reason (doc/characterise.rst). The readout block's controller does all of this (doc/block.rst).

The trim does not cover every mismatch sample's offset with slow transistors at 1.08 V and -40 C, a
point outside the specification's three corners (signoff/pending, review:trng_cold_cover).

## Readout block

gsb_pufblock (doc/block.rst) holds the 32 bits in four columns of eight, a sense latch on each
column, one gsb_refgen_1 and gsb_trng_1 with its calibration loop, and a controller of the kit's
cells. It reads the bits out serially, four at a time through a 4-bit shift register, and delivers
random bits once the loop has balanced the latch. `make block` runs OpenROAD-flow-scripts (platform
ihp-sg13g2) with the cells' LEF, Liberty and GDS, places the array by script on even rows and the
logic by the placer, routes it, times it with the latches' real delays and runs the Verilog bench on
the routed netlist. signoff's routed check then runs the kit's DRC and LVS on its GDS.

The figures are from the CI run of faefc01 on 2 cores (`taskset -c 0,1`, below), from the flow's
final report, build/block/timing.txt and signoff's report. The setup slacks are from the CI run of
65faaaf on 8 cores, with the random-bit latch's arc at 6.4 ns.

| figure | value |
| --- | --- |
| die / core | 189.12 x 128.52 um / 150.72 x 90.72 um, 13,673 um2 |
| cells in the core | 9,785 um2, a utilisation of 71.6% |
| the 32 bits | 812.9 um2, 8.3% of the cells; 1,121 um2 (11.5%) with the four sense latches and the reference |
| gsb_trng_1 | 987.0 um2, 10.1% |
| the kit's cells (controller, shift register, calibration loop, clock tree) | 7,611 um2 |
| clock | 25 ns, met at slow with 5.908 ns of setup slack (6.062 ns at fast); hold slack 0.327 ns at slow and 0.134 ns at fast |
| antennas | the flow's check_antennas after detailed routing: 0 net and 0 pin violations |
| signoff's routed check | the kit's DRC clean, LVS 5,301 devices matched, every drawn row cell used as drawn |
| Verilog bench on the routed netlist | passes at all three offsets; 0.5020, 0.4990 and 0.5029 of ones in 4,096 delivered bits |

The worst setup path is the random-bit latch's read, half a clock from the decision at clk's falling
edge, with the latch's arc set to 6.4 ns; the sense latches' paths, with 1.464 ns, keep 22.93 ns. Run
without those two delays, block/timing.tcl gives 10.442 ns at slow, the same as the flow's own final
report, a second calculation of that figure. For comparison, a readout register of 32 sg13g2_dfrbpq_1
would take 1,568 um2, nearly twice the bits. The logic is large beside the array: 72 flip-flops, most of
them in the calibration loop's counters, and a clock tree of 32 buffers and 9 inverters take
most of it.

The flow's final report holds one max-fanout violation, the clock tree's root buffer driving 16 level
buffers against the kit's default_max_fanout of 8; it stands on signoff/pending.

## Commands

| command | does |
| --- | --- |
| `gusset-bits rules check` | proves every row of rules/sg13g2.csv against the kit's DRC deck (doc/rules_check.rst); `make rules` runs it |
| `gusset-bits build --cell pufcell --l 0.13 --fingers 2 --style mirrored` | the library cell; other values of --l, --w (device width over all fingers) and --fingers give a variant such as gsb_pufcell_1_l150_f2_m, with the hand-written CDL's sizes replaced |
| `gusset-bits build --cell refgen --load-ratio 1.5` | the reference; another ratio gives a variant such as gsb_refgen_1_r200 for 2.0, whose CDL is the hand-written one with ML's width put in, three fingers of 0.3 um times the ratio |
| `gusset-bits build --cell pufsa` | the sense latch |
| `gusset-bits build --cell tap2h` | the tap |
| `gusset-bits build --cell trng` | the random-bit latch, whose devices come from its CDL |
| `gusset-bits characterise` | Liberty at every corner of the specification, build/lib/gusset_CORNER.lib, from ngspice runs on build/extracted (doc/characterise.rst); `--jobs N` sets the workers, by default the cores this process may use |
| `gusset-bits views` | each cell's Verilog specify include, build/verilog/CELL_specify.vh, from the typical Liberty |
| `gusset-bits symmetry --cell CELL` | the mirror-symmetry check of a built cell, gsb_pufcell_1 (the default) or gsb_trng_1, after `signoff extract signoff/gusset.toml CELL` |
| `gusset-bits milestone` | whether signoff's last report reaches the first release: every item of its five cells, of the routed block and of the specification rows that judge them |
| `make block` | the readout block gsb_pufblock from block/ through OpenROAD-flow-scripts into build/block/ (6_final.odb, .gds, .v, .spef and .cdl), then block/timing.tcl into build/block/timing.txt and the Verilog bench on the routed netlist (doc/block.rst) |
| `gusset-bits trng-loop --steps FILE --noise FILE --windows 64 256 1024 --offset-sigma MV --samples 200 --seed 1` | the behavioural model of gsb_trng_1's calibration loop (gusset_bits/trng_loop.py) over a study's step and noise tables. It gives step over noise, overlap and cover at each corner, and the start-up windows, the output bias and the samples that saturated or never balanced at each window length. `--offsets` or `--offset-file` give the offsets instead of drawing them. It exits 1 if a figure misses its limit or a sample saturates, and 2 on an input error |

`build` refuses, with one line and no file written, a finger under 0.15 um (Act.a), a length under
0.13 um (Gat.a1 and Gat.a2) or over 10 um (the kit's models), a value off the 0.005 um grid, fingers under 1, an unknown cell or
style, and a missing PDK_ROOT. The mirrored style draws one or two fingers; more fingers are refused.
For refgen it refuses a load ratio below 1.0 (1.0 itself builds, DR-8), a ratio that puts ML's finger
width off the grid or makes it too wide to fit under the reservoir (over 3.2), --load-ratio on a cell without a
load, and --l, --w, --fingers or --style. A missing or unreadable value is refused in one line as well.

The mirror-symmetry check asks exact mirror equality of Activ, GatPoly, pSD, NWell and Cont about the
cell's vertical axis, and wiring capacitance of each node pair within 2% in the netlist that signoff
extracts. For gsb_pufcell_1 the pair is Q and QB. They cross the axis in the wiring, which is drawn in
the lower half and turned by 180 degrees, with Q and QB exchanged, into the upper half. For gsb_trng_1
the check covers the window of both coarse leg arrays and the core, whose middle is the axis, and the
pairs TA and TB, GA and GB, and DA and DB.

## Measured

The times below are from `bash .ci/run` on fresh clones with an empty HOME on this machine, each held
to 2 cores with `taskset -c 0,1` and run alone: commit faefc01 and, before the random-bit latch's
reset was mended and its reset bench added, commit 3f008f5. Both ended SIGNOFF OPEN, with every unmet
item on signoff/pending, and the rules check passed on all 77 rows. In faefc01 513 tests passed, with
2 expected failures (listed misses); in 3f008f5 476 passed, with 1.

| step | 2 cores, alone (faefc01) | 2 cores, alone (3f008f5) | plan's share on 2 cores |
| --- | --- | --- | --- |
| set-up: .venv and the package | 12 s | 18 s | 4 min for set-up, pytest and rules check |
| `make lib`: build, LEF, `signoff extract`, characterisation of three corners | 360 s | 463 s | 2 + 7 min |
| `make block`: the flow, its timing, CDL and Verilog bench | 287 s | 301 s | 6 min |
| of which the flow's detailed routing | 216 s | 200 s | |
| `make test`: rules check, pytest, `signoff run` | 999 s | 1349 s | |
| of which pytest | 159 s | 252 s | |
| of which signoff's logic and spec checks, which run together | 803 s | 1038 s | 4 + 25 min |
| of which signoff's routed check | 97 s | 94 s | within 8 min for the drawn checks and the routed block |
| of which signoff's faults check | 14 s | 21 s | 2 min |
| all of .ci/run | 1658 s | 2131 s | 60 min |

Every step keeps within its share. The two runs spread by up to a quarter on the same steps, as runs on
this machine do: faefc01 does more work in pytest and in the trng bench than 3f008f5, and took less
time in both. Beside another run, in earlier side-by-side runs of cb66721 on 2 and 6 cores, `make lib`
and `make block` went over their shares (578 s and 471 s). The detailed router takes two thirds of
the block's time: it starts from about 390 violations and needs five or six passes to clear them;
block/fastroute.tcl, which holds back 30% of each routing layer in global routing, shortened it by
about a fifth (235 s against 181 s in runs of one netlist on two free cores).

Cost of the benches on this machine with one core a run, ngspice alone on a deck as signoff wrote it,
the least of three runs unless the row says otherwise (trng and trngreset on the cell of d9f2a4e, one
run a corner):

| bench | runs in CI | cost a run |
| --- | --- | --- |
| pufread | every corner, and 200 mismatch samples at typ | 2.5 to 3.0 s a sample: the least of each of three series of three to six runs was 2.46, 2.61 and 2.99 s |
| pufsense | every corner | 7.2 s at typ, 7.7 s at slow, 6.3 s at fast |
| refgen | none; `signoff sim` only | 2.4 s at slow, in one run |
| trng, on the extracted gsb_trng_1 | every corner, and 200 mismatch samples at typ | 17.6 s at typ, 30.0 s at slow, 18.8 s at fast; 4.9 to 6.4 s a sample in three runs of one sample |
| trngreset, on the extracted gsb_trng_1 | ss, 1.08 V at -40 C and -30 C (tests/test_trng_reset.py) | 33.1 s and 32.7 s, each `signoff sim` of one corner on one core, five ngspice runs |

A pufread sample costs over the plan's cap of 2.0 s. The bench simulates 341 extracted devices (16 bits
of 12 fingers, four latches and the three-unit reference), and expanding and parsing the kit's mismatch
models for them takes about 1.3 s of each run. A trng sample costs over its cap of 2.0 s too, since the
extracted cell holds each of its 253 trim legs as its own device. Both stand on signoff/pending. The
2-core run's report.json gives gsb_pufcell_1 6.47 fF of wiring capacitance (signoff's pex figure),
gsb_pufsa_1 14.78 fF, gsb_refgen_1 12.83 fF and gsb_trng_1 233.5 fF.

## Documents

- doc/rules_check.rst: the rule table and how the rules check proves it.
- doc/block.rst: the readout block, its ports, readout, calibration, timing, floorplan and bench.
- doc/characterise.rst: how the Liberty files are measured.
- doc/read_path.rst: the column's read path, the sense latch and the reference.
- study/read_path: the schematic studies that chose the bit-line load and the reservoir on VREF.
- study/trng: the random-bit study that chose gsb_trng_1's circuit and trim.
- doc/design_review.rst: each finding of the plan's design review with its case, fix and covering test.
- study/review2: short simulations of the six cases of the plan's second review.
- signoff/pending: every unmet item, with its reason.
