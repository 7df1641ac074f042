* pufread: stored 1 and stored 0 read against the reference, with the kickback of a read
* Two columns of eight gsb_pufcell_1 on one bit line each, with the line's wiring and the one
* load that gsb_pufsa_1 holds on LOAD. Row 0 is read. The other seven bits store the opposite
* value, which leaks toward the wrong side. Four latches share VREF and are clocked together, as
* the block's four columns are: two read the real columns and two read copies of their bit lines.
* RE_N is low throughout, so VREF starts at its level and the run needs no settling phase.
* The levels are taken before the clock edge, and each margin is the least difference from the
* edge until the latches have decided, so that it includes their kickback on VREF and on the bit
* lines. Stored values are set with .ic, not .nodeset: at fs, gmin stepping otherwise settles every
* bit between its states. A read bit gets .ic on its far node QB only, so that the operating point
* finds its bit line's read level; Q at the rail would start the line 0.2 V high at typ. Each read
* bit's state at the end of the run is printed as 1 or 0, or as 0.5 when neither of its nodes leads
* the other by half the supply.

* Eight double-height rows of Metal2 at 0.169121 fF/um, the flow platform's set_layer_rc value
.param row_pitch = 7.56
.param wire_cap = {8 * row_pitch * 0.169121e-15}
.param clock_at = 0.1n
.param clock_slew = 0.0966n

VVDD vdd 0 {vdd}
VVSS vss 0 0
VSEL sel 0 0
VOFF off 0 {vdd}
VREN ren 0 0
* Straight clock ramp; 0.0966 ns between 20% and 80%, the kit's second slew
VCLK clk 0 pwl(0 0 {clock_at} 0 {clock_at + clock_slew / 0.6} {vdd})
* column that reads a stored 1
Xone0 sel bl_one vdd vss gsb_pufcell_1
Xone1 off bl_one vdd vss gsb_pufcell_1
Xone2 off bl_one vdd vss gsb_pufcell_1
Xone3 off bl_one vdd vss gsb_pufcell_1
Xone4 off bl_one vdd vss gsb_pufcell_1
Xone5 off bl_one vdd vss gsb_pufcell_1
Xone6 off bl_one vdd vss gsb_pufcell_1
Xone7 off bl_one vdd vss gsb_pufcell_1
Cwire_one bl_one vss {wire_cap}
Xlatch_one bl_one vref clk bl_one q_one vdd vss gsb_pufsa_1

* column that reads a stored 0
Xzero0 sel bl_zero vdd vss gsb_pufcell_1
Xzero1 off bl_zero vdd vss gsb_pufcell_1
Xzero2 off bl_zero vdd vss gsb_pufcell_1
Xzero3 off bl_zero vdd vss gsb_pufcell_1
Xzero4 off bl_zero vdd vss gsb_pufcell_1
Xzero5 off bl_zero vdd vss gsb_pufcell_1
Xzero6 off bl_zero vdd vss gsb_pufcell_1
Xzero7 off bl_zero vdd vss gsb_pufcell_1
Cwire_zero bl_zero vss {wire_cap}
Xlatch_zero bl_zero vref clk bl_zero q_zero vdd vss gsb_pufsa_1

* the two other latches on VREF, each reading an ideal copy of one column's bit line
Ecopy_one bl_copy_one 0 bl_one 0 1
Xlatch_copy_one bl_copy_one vref clk bl_copy_one q_copy_one vdd vss gsb_pufsa_1
Ecopy_zero bl_copy_zero 0 bl_zero 0 1
Xlatch_copy_zero bl_copy_zero vref clk bl_copy_zero q_copy_zero vdd vss gsb_pufsa_1

Xreference ren vref vdd vss gsb_refgen_1

.ic v(xone0.qb)=0 v(xone1.q)=0 v(xone1.qb)={vdd} v(xone2.q)=0 v(xone2.qb)={vdd}
+ v(xone3.q)=0 v(xone3.qb)={vdd} v(xone4.q)=0 v(xone4.qb)={vdd} v(xone5.q)=0 v(xone5.qb)={vdd}
+ v(xone6.q)=0 v(xone6.qb)={vdd} v(xone7.q)=0 v(xone7.qb)={vdd} v(xzero0.qb)={vdd}
+ v(xzero1.q)={vdd} v(xzero1.qb)=0 v(xzero2.q)={vdd} v(xzero2.qb)=0 v(xzero3.q)={vdd} v(xzero3.qb)=0
+ v(xzero4.q)={vdd} v(xzero4.qb)=0 v(xzero5.q)={vdd} v(xzero5.qb)=0 v(xzero6.q)={vdd} v(xzero6.qb)=0
+ v(xzero7.q)={vdd} v(xzero7.qb)=0
.control
set num_threads=1
tran 10p 1n
let before = 0.09n
let settled = 0.99n
meas tran vbl1_v find v(bl_one) at=$&before
meas tran vbl0_v find v(bl_zero) at=$&before
meas tran vref_v find v(vref) at=$&before
let gap_one = v(bl_one) - v(vref)
meas tran gap_one_min min gap_one from=$&before to=$&settled
let gap_zero = v(vref) - v(bl_zero)
meas tran gap_zero_min min gap_zero from=$&before to=$&settled
meas tran q_one find v(q_one) at=$&settled
meas tran q_zero find v(q_zero) at=$&settled
let margin_high_mv = gap_one_min * 1000
let margin_low_mv = gap_zero_min * 1000
let margin_mv = min(margin_high_mv, margin_low_mv)
let static_margin_high_mv = (vbl1_v - vref_v) * 1000
let static_margin_low_mv = (vref_v - vbl0_v) * 1000
meas tran one_q find v(xone0.q) at=$&settled
meas tran one_qb find v(xone0.qb) at=$&settled
meas tran zero_q find v(xzero0.q) at=$&settled
meas tran zero_qb find v(xzero0.qb) at=$&settled
let half = v(vdd)[0] / 2
let state_one = 0.5 + 0.5 * (((one_q - one_qb) gt half) - ((one_qb - one_q) gt half))
let state_zero = 0.5 + 0.5 * (((zero_q - zero_qb) gt half) - ((zero_qb - zero_q) gt half))
echo "margin_high_mv = $&margin_high_mv"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_mv = $&margin_mv"
echo "static_margin_high_mv = $&static_margin_high_mv"
echo "static_margin_low_mv = $&static_margin_low_mv"
echo "state_one = $&state_one"
echo "state_zero = $&state_zero"
.endc
.end
