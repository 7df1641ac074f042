* pufsense: four columns read together at their real levels, as the block reads a row
* Each column is eight gsb_pufcell_1 on one bit line with its wiring, read by a gsb_pufsa_1 whose
* LOAD is the column's one load. All four BLB inputs share one gsb_refgen_1, and the four latches
* are clocked together, so their kickback adds up on VREF. Two columns store 1 and two store 0 in
* row 0; each latch starts out holding the other value, so every Q must move. RE_N starts high,
* which holds VREF at VSS, and falls 10 ns before CLK rises, the least lead that the block gives it,
* so the read includes VREF's settling. Stored values are set with .ic: the read bits' far nodes
* QB only, so that the operating point finds each bit line's read level, and both nodes of every
* other bit. Each read bit's state at the end of the run is printed as 1 or 0, or as 0.5 when
* neither of its nodes leads the other by half the supply.

* Eight double-height rows of Metal2 at 0.169121 fF/um, the flow platform's set_layer_rc value
.param row_pitch = 7.56
.param wire_cap = {8 * row_pitch * 0.169121e-15}
.param enable_at = 0.1n
.param clock_at = 10.1n
.param clock_slew = 0.0966n

VVDD vdd 0 {vdd}
VVSS vss 0 0
VSEL sel 0 0
VOFF off 0 {vdd}
VREN ren 0 pwl(0 {vdd} {enable_at} {vdd} {enable_at + clock_slew / 0.6} 0)
* Straight clock ramp; 0.0966 ns between 20% and 80%, the kit's second slew
VCLK clk 0 pwl(0 0 {clock_at} 0 {clock_at + clock_slew / 0.6} {vdd})

* column one1, row 0 stores 1
Xone10 sel bl_one1 vdd vss gsb_pufcell_1
Xone11 off bl_one1 vdd vss gsb_pufcell_1
Xone12 off bl_one1 vdd vss gsb_pufcell_1
Xone13 off bl_one1 vdd vss gsb_pufcell_1
Xone14 off bl_one1 vdd vss gsb_pufcell_1
Xone15 off bl_one1 vdd vss gsb_pufcell_1
Xone16 off bl_one1 vdd vss gsb_pufcell_1
Xone17 off bl_one1 vdd vss gsb_pufcell_1
Cwire_one1 bl_one1 vss {wire_cap}
Xlatch_one1 bl_one1 vref clk bl_one1 q_one1 vdd vss gsb_pufsa_1
Cload_one1 q_one1 vss 23.4f

* column one2, row 0 stores 1
Xone20 sel bl_one2 vdd vss gsb_pufcell_1
Xone21 off bl_one2 vdd vss gsb_pufcell_1
Xone22 off bl_one2 vdd vss gsb_pufcell_1
Xone23 off bl_one2 vdd vss gsb_pufcell_1
Xone24 off bl_one2 vdd vss gsb_pufcell_1
Xone25 off bl_one2 vdd vss gsb_pufcell_1
Xone26 off bl_one2 vdd vss gsb_pufcell_1
Xone27 off bl_one2 vdd vss gsb_pufcell_1
Cwire_one2 bl_one2 vss {wire_cap}
Xlatch_one2 bl_one2 vref clk bl_one2 q_one2 vdd vss gsb_pufsa_1
Cload_one2 q_one2 vss 23.4f

* column zero1, row 0 stores 0
Xzero10 sel bl_zero1 vdd vss gsb_pufcell_1
Xzero11 off bl_zero1 vdd vss gsb_pufcell_1
Xzero12 off bl_zero1 vdd vss gsb_pufcell_1
Xzero13 off bl_zero1 vdd vss gsb_pufcell_1
Xzero14 off bl_zero1 vdd vss gsb_pufcell_1
Xzero15 off bl_zero1 vdd vss gsb_pufcell_1
Xzero16 off bl_zero1 vdd vss gsb_pufcell_1
Xzero17 off bl_zero1 vdd vss gsb_pufcell_1
Cwire_zero1 bl_zero1 vss {wire_cap}
Xlatch_zero1 bl_zero1 vref clk bl_zero1 q_zero1 vdd vss gsb_pufsa_1
Cload_zero1 q_zero1 vss 23.4f

* column zero2, row 0 stores 0
Xzero20 sel bl_zero2 vdd vss gsb_pufcell_1
Xzero21 off bl_zero2 vdd vss gsb_pufcell_1
Xzero22 off bl_zero2 vdd vss gsb_pufcell_1
Xzero23 off bl_zero2 vdd vss gsb_pufcell_1
Xzero24 off bl_zero2 vdd vss gsb_pufcell_1
Xzero25 off bl_zero2 vdd vss gsb_pufcell_1
Xzero26 off bl_zero2 vdd vss gsb_pufcell_1
Xzero27 off bl_zero2 vdd vss gsb_pufcell_1
Cwire_zero2 bl_zero2 vss {wire_cap}
Xlatch_zero2 bl_zero2 vref clk bl_zero2 q_zero2 vdd vss gsb_pufsa_1
Cload_zero2 q_zero2 vss 23.4f

Xreference ren vref vdd vss gsb_refgen_1

.ic v(xone10.qb)=0 v(xone11.q)=0 v(xone11.qb)={vdd} v(xone12.q)=0 v(xone12.qb)={vdd}
+ v(xone13.q)=0 v(xone13.qb)={vdd} v(xone14.q)=0 v(xone14.qb)={vdd} v(xone15.q)=0 v(xone15.qb)={vdd}
+ v(xone16.q)=0 v(xone16.qb)={vdd} v(xone17.q)=0 v(xone17.qb)={vdd} v(xone20.qb)=0
+ v(xone21.q)=0 v(xone21.qb)={vdd} v(xone22.q)=0 v(xone22.qb)={vdd} v(xone23.q)=0 v(xone23.qb)={vdd}
+ v(xone24.q)=0 v(xone24.qb)={vdd} v(xone25.q)=0 v(xone25.qb)={vdd} v(xone26.q)=0 v(xone26.qb)={vdd}
+ v(xone27.q)=0 v(xone27.qb)={vdd} v(xzero10.qb)={vdd} v(xzero11.q)={vdd} v(xzero11.qb)=0
+ v(xzero12.q)={vdd} v(xzero12.qb)=0 v(xzero13.q)={vdd} v(xzero13.qb)=0 v(xzero14.q)={vdd} v(xzero14.qb)=0
+ v(xzero15.q)={vdd} v(xzero15.qb)=0 v(xzero16.q)={vdd} v(xzero16.qb)=0 v(xzero17.q)={vdd} v(xzero17.qb)=0
+ v(xzero20.qb)={vdd} v(xzero21.q)={vdd} v(xzero21.qb)=0 v(xzero22.q)={vdd} v(xzero22.qb)=0
+ v(xzero23.q)={vdd} v(xzero23.qb)=0 v(xzero24.q)={vdd} v(xzero24.qb)=0 v(xzero25.q)={vdd} v(xzero25.qb)=0
+ v(xzero26.q)={vdd} v(xzero26.qb)=0 v(xzero27.q)={vdd} v(xzero27.qb)=0
.ic v(xlatch_one1.qi)=0 v(xlatch_one1.qn)={vdd} v(xlatch_one2.qi)=0 v(xlatch_one2.qn)={vdd}
+ v(xlatch_zero1.qi)={vdd} v(xlatch_zero1.qn)=0 v(xlatch_zero2.qi)={vdd} v(xlatch_zero2.qn)=0

.control
set num_threads=1
* Steps up to 25 ps while VREF settles cost a third of 5 ps ones and move CLK to Q by under 2 ps.
tran 5p 12n 0 25p
let half = v(vdd)[0] / 2
let start = 10.09n
let settled = 11.95n
meas tran vref_v find v(vref) at=$&start
meas tran vbl1_v find v(bl_one1) at=$&start
meas tran vbl0_v find v(bl_zero1) at=$&start
meas tran vref_peak_v max v(vref) from=$&start to=$&settled
* A latch whose Q never moves has no delay; it keeps 1 us, far past sense_delay, and reads wrong.
let delay_one1 = 1e-6
let delay_one2 = 1e-6
let delay_zero1 = 1e-6
let delay_zero2 = 1e-6
meas tran delay_one1 trig v(clk) val=$&half rise=1 targ v(q_one1) val=$&half rise=1
meas tran delay_one2 trig v(clk) val=$&half rise=1 targ v(q_one2) val=$&half rise=1
meas tran delay_zero1 trig v(clk) val=$&half rise=1 targ v(q_zero1) val=$&half fall=1
meas tran delay_zero2 trig v(clk) val=$&half rise=1 targ v(q_zero2) val=$&half fall=1
meas tran q_one1 find v(q_one1) at=$&settled
meas tran q_one2 find v(q_one2) at=$&settled
meas tran q_zero1 find v(q_zero1) at=$&settled
meas tran q_zero2 find v(q_zero2) at=$&settled
let gap_one = v(bl_one1) - v(vref)
meas tran gap_min min gap_one from=$&start to=$&settled
let gap_zero = v(vref) - v(bl_zero1)
meas tran gap_zero_min min gap_zero from=$&start to=$&settled
let read_ok = (q_one1 gt half) and (q_one2 gt half) and (q_zero1 lt half) and (q_zero2 lt half)
let clk_q_ns = max(max(delay_one1, delay_one2), max(delay_zero1, delay_zero2)) * 1e9
let clk_q_one_ns = max(delay_one1, delay_one2) * 1e9
let clk_q_zero_ns = max(delay_zero1, delay_zero2) * 1e9
let vref_rise_mv = (vref_peak_v - vref_v) * 1000
echo "read_ok = $&read_ok"
echo "clk_q_ns = $&clk_q_ns"
echo "clk_q_one_ns = $&clk_q_one_ns"
echo "clk_q_zero_ns = $&clk_q_zero_ns"
echo "vref_v = $&vref_v"
echo "vref_peak_v = $&vref_peak_v"
echo "vref_rise_mv = $&vref_rise_mv"
echo "vbl1_v = $&vbl1_v"
let gap_one_mv = gap_min * 1000
let gap_zero_mv = gap_zero_min * 1000
echo "gap_one_min_mv = $&gap_one_mv"
echo "gap_zero_min_mv = $&gap_zero_mv"
echo "vbl0_v = $&vbl0_v"
meas tran one1_q find v(xone10.q) at=$&settled
meas tran one1_qb find v(xone10.qb) at=$&settled
let state_one1 = 0.5 + 0.5 * (((one1_q - one1_qb) gt half) - ((one1_qb - one1_q) gt half))
echo "state_one1 = $&state_one1"
meas tran one2_q find v(xone20.q) at=$&settled
meas tran one2_qb find v(xone20.qb) at=$&settled
let state_one2 = 0.5 + 0.5 * (((one2_q - one2_qb) gt half) - ((one2_qb - one2_q) gt half))
echo "state_one2 = $&state_one2"
meas tran zero1_q find v(xzero10.q) at=$&settled
meas tran zero1_qb find v(xzero10.qb) at=$&settled
let state_zero1 = 0.5 + 0.5 * (((zero1_q - zero1_qb) gt half) - ((zero1_qb - zero1_q) gt half))
echo "state_zero1 = $&state_zero1"
meas tran zero2_q find v(xzero20.q) at=$&settled
meas tran zero2_qb find v(xzero20.qb) at=$&settled
let state_zero2 = 0.5 + 0.5 * (((zero2_q - zero2_qb) gt half) - ((zero2_qb - zero2_q) gt half))
echo "state_zero2 = $&state_zero2"
.endc
.end
