Characterisation
================

``gusset-bits characterise`` writes lib/gusset_CORNER.lib for every corner of the specification
(typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) from its own ngspice runs on the netlists that
``signoff extract`` writes under build/extracted. ``gusset-bits views`` then writes each cell's
Verilog specify include from the typical file. ``make lib`` runs both, and ``make views`` copies the
results over the committed files, which signoff's rebuilt check holds to the rebuilt ones.

Conventions
-----------

Units, delay and slew thresholds and the index grids are read from the kit's own Liberty file of the
same corner, so they are never typed twice.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - units
     - 1 ns, 1 V, 1 uA, 1 pF, 1 pW, as the kit's header
   * - delay
     - input at 50% to output at 50%
   * - slew
     - 20% to 80%, the time as measured
   * - input edge
     - a straight ramp whose 20% to 80% time is the index value
   * - delay and power tables
     - the kit's 7 slews by 7 loads, with midpoints added where needed (below)
   * - setup and hold
     - 3 by 3: the kit's first, second and last constraint slews, on the data and on the clock

Measurements
------------

Each job is one ngspice run in its own folder with one thread. A thread pool runs the jobs of all
corners, one worker a core unless ``--jobs`` says otherwise. Inner nets start from initial
conditions (the latch's QI and QN, the bit's Q and QB), so no run spends time on a first clock cycle.

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - CLK to Q delay, transition and internal energy
     - one run a slew, the loads in a loop; the energy is the supply's charge times VDD, less
       leakage over the window and, for a rising output, the load's C V\ :sup:`2`
   * - midpoints
     - each slew midpoint is simulated at the smallest and largest load, each load midpoint at the
       smallest and largest slew; a midpoint whose delay or transition lies more than 5% (and more
       than 2 ps) from the linear interpolation of its neighbours is added with its whole row or
       column; two rounds at most
   * - setup and hold
     - a bisection of 9 steps inside one run, with the mismatch-free circuit kept across
       alterparam and reset; the limit is the least offset at which the output reaches its value
       with at most 10% more delay than with the data far from the clock; a search that does not
       pass at its upper bound and fail at its lower one stops the run
   * - pin capacitance and passive energy
     - the pin rises and falls once at the kit's second slew, with the other pins at rest; charge
       over swing from the pin's source, and the supply's energy on each edge
   * - leakage
     - the supply's current after 2 ns from initial conditions, for every legal state with the
       stored value; states with CLK high and the data against the stored value are left out, since
       the latch's history, not an operating point, decides them

The sense latch's data pins move together (BL and BLB complementary), as signoff's ``legal = "BL ^ BLB"``
drives them. Its CLK to Q arcs carry ``when`` conditions for both input states, each with only the
output edge that the state allows. LOAD carries the column's load, is left open in every run and is
an inout pin with no timing in Liberty (see the design review table, DR-6).

The bit (gsb_pufcell_1) gets RWL_N's capacitance and LBL's capacitance with the driver off (RWL_N
high), both with a stored 1. The reference (gsb_refgen_1) gets RE_N's capacitance and its power in
both states of RE_N: leakage only with RE_N high, and the replica's and load's current with RE_N low.
Its runs allow 6 ns for VREF to settle after an edge of RE_N, and their energies subtract the current
of the matching state. Both cells are judged by the pufread bench, so signoff does not simulate their
Liberty figures again; tests/test_liberty.py holds each against an AC analysis or an operating point of
the same netlist within 10%, the reference in each state of RE_N.

The random-bit latch
--------------------

The random-bit latch (gsb_trng_1) has no data pin, and its Q is random in use. Its CLK to Q arc
is therefore measured where the trim alone decides: with TRIM all 0 the latch leans toward TA high
by the trim's whole reach, so every decision gives a rising Q, and with TRIM all 1 every decision
gives a falling Q. The tables hold the delay of such a decided latch. Near balance, as the
calibration loop keeps it, a decision takes the random-bit study's resolution time in addition.

Liberty states no logic for Q. A statetable makes its state unknown at every rising CLK and holds
it otherwise, Q reads that state, and one rising-edge arc without a ``when`` condition carries
both output edges. TRIM is a bus of 13 bits, each with its own capacitance. It has no setup or
hold, since no state depends on it. signoff's liberty check asks for none, and notes that it
judges no senses and no missing arcs of this cell, since no state follows from its function.

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - CLK to Q
     - as for the sense latch, one run a slew with the loads in a loop, TRIM held at all 0 or all
       1, and the output latch's nets (QI, QN) set against the value that the edge gives; 0.6 ns
       more settling than other cells, for the decision
   * - pin capacitance and passive energy
     - one run for CLK and the 13 TRIM pins, each in turn leaving its rest level (CLK high, TRIM
       low, a stored 1) and returning; the pin's charge is taken over its whole window, 4.2 ns
       after each edge at typ, since the long trim legs and the weak inverters that drive the
       coarse legs of side B draw charge for nanoseconds after the kit's ramp has ended
   * - leakage
     - CLK low and CLK high, each with a stored 0 and a stored 1, with TRIM low; while CLK is low
       the equalized pair draws its current through both inverters of the pair
   * - energies
     - less the current of the leakage run of the state after the edge, not the current at the
       window's end, since the footers are still settling then; the charge that flows after the
       window is not counted, which at typ, the kit's second slew and load is 16 fJ for a rising
       Q (the tables' 69 fJ) and 0.5 fJ for a falling Q

The extracted cell holds each trim leg as its own device, 253 of its 303 devices. Before the runs,
identical devices in parallel (the same nets, model and parameters) are joined into one whose m is
their count, which the kit's models scale exactly. A run then takes about a fifth of the time. In
an arc run and the capacitance run at typ, the joined netlist gave the extracted one's delays and
capacitances within 0.22%.

The largest time step of the clocked runs grows with the load, 400 ps a picofarad between 2 and
20 ps, and is 20 ps in the capacitance run. On the CDL at every corner, these steps kept delays
and slews within 1% of runs with the other cells' steps (2 ps below 10 fF, 5 ps above), and the
capacitances within 1.1% of a run with 5 ps steps.

tests/test_liberty.py compares the delay at the kit's second slew and load with a deck that
starts from a decided pair and clocks it through a reset of 5 ns, within 3%, closer than the two
output edges differ. It compares TRIM[12]'s capacitance with the mean of AC analyses at 13 levels
across the supply, and the leakage with CLK low with an operating point, each within 10%. These
runs take the extracted netlist as it is, without joined devices.

Failures
--------

Any ngspice error line, a figure that is not printed or not a number, an output that does not end
within a tenth of the supply of its rail, a search that does not bracket its limit, a missing kit
Liberty file or header template, a pin of the plan that the netlist lacks, a device multiplier
that is not a number, or a run that takes over 600 s stops the command with one line and exit 2.
Nothing is written until every corner has finished.
