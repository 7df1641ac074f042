Read path
=========

Design
------

A column is eight gsb_pufcell_1 on one local bit line, read by one gsb_pufsa_1. The bit line's only
pull-down is the load NMOS in the latch, on its pin LOAD, which the column joins to BL. Four columns
share one gsb_refgen_1, whose VREF drives every latch's BLB. The circuit follows the self-tracking read
of the high-density RAM in the source paper (0.5-um 2M-Transistor BiPNMOS Channelless Gate Array,
section III), rebuilt from 1.2 V devices.

.. list-table:: Ports of gsb_pufsa_1
   :header-rows: 1

   * - port
     - direction
     - use
   * - BL
     - input
     - the column's bit line
   * - BLB
     - input
     - the reference, VREF
   * - CLK
     - input
     - compares on the rising edge
   * - LOAD
     - inout
     - the column's bit-line load, an NMOS 0.3/1.0 um with its gate at VDD; joined to BL
   * - Q
     - output
     - 1 when BL lay above BLB at the last rising edge of CLK
   * - VDD, VSS
     - supply
     - the template's rails

.. list-table:: Ports of gsb_refgen_1
   :header-rows: 1

   * - port
     - direction
     - use
   * - RE_N
     - input
     - low while the block reads; high holds VREF at VSS and stops the reference's current
   * - VREF
     - output
     - the reference level, joined to every latch's BLB
   * - VDD, VSS
     - supply
     - the template's rails

Operation
---------

While the word line RWL_N of one row is low, a bit that stores 1 pulls the bit line up through its PMOS
transfer gate against the load, to a ratioed level. A bit that stores 0 leaves the line at the load's
0 V, and the read cannot flip either bit. The reference copies the bit's pull-up path, both PMOS on,
against a load 1.5 times wider, so VREF lies between the two levels and tracks process, supply and
temperature with them. The block lowers RE_N at least 10 ns before the first row's read and raises it
after the last, since the reference draws its current only while RE_N is low.

While CLK is low the latch's StrongARM stage resets its outputs ON and OP and its inner nodes X1 and X2
to VSS, and the NOR SR latch holds Q. When CLK rises the PMOS tail turns on, the input with the lower
voltage draws more current, and the cross-coupled pair regenerates: OP rises when BL lies above BLB and
sets Q, ON rises otherwise and clears it. Equal inputs are metastable, so signoff drives BL and BLB as a
complementary pair (legal = "BL ^ BLB").

Sizes
-----

The input pair is PMOS because both inputs sit well below the middle of the supply, where an NMOS pair
would run near its threshold (R2-3 of the plan's second review). Its size follows the rule that the
latch's offset be at most a third of the bit's, each a Pelgrom estimate from the kit's mismatch
parameters (threshold coefficients of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, as the
sigma of one device):

.. list-table:: Pelgrom estimates
   :header-rows: 1

   * - quantity
     - calculation
     - mV
   * - one bit device, NMOS 0.3/0.13 um
     - 3.9 / sqrt(0.039)
     - 19.75
   * - one bit device, PMOS 0.3/0.13 um
     - 2.2 / sqrt(0.039)
     - 11.14
   * - bit offset
     - sqrt(2) x 0.5 x sqrt(19.75\ :sup:`2` + 11.14\ :sup:`2`)
     - 16.0
   * - latch input pair, PMOS 3.0/0.2 um
     - sqrt(2) x 2.2 / sqrt(0.6)
     - 4.0

The bit's estimate takes each inverter's trip point to move by half of each threshold shift, and its
offset as the difference of two trip points. The ratio is 4.0, above the required 3.
tests/test_pelgrom.py reads the coefficients from the kit and the sizes from both cells' CDL and holds
the ratio. The Monte Carlo benches of step 4 measure both offsets.

The load's size came from a schematic sweep (study/read_path): 0.3/1.0 um gives the largest smaller
margin at all three corners. The reference's reservoir, a PMOS with its gate on VREF, came from the same
study with four latches clocked together on one VREF, at first 4.0/1.0 um on one unit of the reference.

Runs at 1.08 V and -40 C then showed the four latches' kickback lifting VREF by 136 mV in a read against
81 mV on a bit line, which left 68 mV of stored-1 margin at fs (the plan's fourth review, R4-3). A larger
reservoir alone settles too slowly: at three times its size the enable time reaches 17.4 ns at sf,
1.08 V, 125 C, past the block's 10 ns. gsb_refgen_1 is therefore three units of the reference in
parallel, each the bit's pull-up path against a load 1.5 times the column's, with 12 um2 of reservoir.
VREF keeps its level and its time constant, and its kick falls to about a third. In nominal runs on the
extracted cells, with the reference's netlist edited to one, two and three units:

.. list-table:: Units of the reference
   :header-rows: 1

   * - units
     - stored-1 margin at fs, 1.08 V, -40 C (mV)
     - stored-1 CLK to Q at sf, 1.08 V, 125 C (ns)
     - enable time at sf, 1.08 V, 125 C (ns)
     - current with RE_N low at typ (uA)
   * - 1
     - 68
     - 1.64
     - 7.27
     - 45
   * - 2
     - 118
     - 1.29
     - 6.45
     - 90
   * - 3
     - 127
     - 1.18
     - 6.17
     - 135

Three units balance the two dynamic margins at fs, 1.08 V, -40 C (127 and 128 mV, against 69 and
185 mV with one unit), and a second reviewer's findings on the change are Table 8 of the design review
table. The read at sf, 1.08 V, 125 C stays over 1.0 ns because the PMOS input pair sees VREF at 0.65 V
and VBL1 at 0.84 V on a 1.08 V supply, so its gate drive is small whatever VREF's kick.

The load sits on its own pin because it draws DC current while the bit line is high. signoff measures a
pin's capacitance as charge over swing, and on BL with the load it found 0.21 to 2.17 fF at typ, less
than the 3.15 fF of the bare gate on BLB, so no Liberty value could agree with it (DR-6 of the design
review table, with the reviewer's findings on the change).

Checks
------

.. list-table::
   :header-rows: 1

   * - what
     - how
   * - function and timing at full swing
     - signoff's logic and arcs checks on the Liberty files at every corner
   * - read margins with kickback
     - benches/pufread.sp: read_margin_high and read_margin_low at every corner, read_margin_mean and
       read_margin_sigma over 200 samples; RE_N low throughout
   * - reads at the real levels
     - benches/pufsense.sp: sense_read and sense_delay at every corner; RE_N falls 10 ns before CLK
       rises, so the read includes VREF's settling
   * - stored values
     - both benches set them with .ic and print each read bit's state at the end of the run;
       tests/test_pufsense.py holds the states at typ
   * - the reference held off
     - tests/test_pufsense.py: pufsense with RE_N held high must read wrong (read_ok 0)
   * - the reference's enable time and current
     - benches/refgen.sp, run by `signoff sim`; no row of the specification binds it
   * - points outside the specification's corners
     - signoff/readpath.toml adds sf and fs at each corner's supply and temperature, and 1.08 V at
       -40 C for ss, sf and fs, for `signoff sim`
   * - BL and BLB exchanged
     - the [[fault]] pufsa_bl_blb_swapped fails signoff's logic check; tests/test_pufsense.py sees
       pufsense's read_ok go to 0 on the same fault
   * - one load a column
     - tests/test_columns.py over every bench

The measured figures are in the README.
