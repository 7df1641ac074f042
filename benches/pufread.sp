* pufread: stored 1 and stored 0 read against the reference, at the column's static levels
* Two columns of eight gsb_pufcell_1 on one bit line each, with the line's wiring and the one
* load that gsb_pufsa_1 holds. Row 0 is read. The other seven bits store the opposite value,
* which leaks toward the wrong side. Both latches and gsb_refgen_1 share VREF, CLK stays low.

* Eight double-height rows of Metal2 at 0.169121 fF/um, the flow platform's set_layer_rc value
.param row_pitch = 7.56
.param wire_cap = {8 * row_pitch * 0.169121e-15}

VVDD vdd 0 {vdd}
VVSS vss 0 0
VSEL sel 0 0
VOFF off 0 {vdd}
VCLK clk 0 0

* column that reads a stored 1
Xone0 sel bl1 vdd vss gsb_pufcell_1
Xone1 off bl1 vdd vss gsb_pufcell_1
Xone2 off bl1 vdd vss gsb_pufcell_1
Xone3 off bl1 vdd vss gsb_pufcell_1
Xone4 off bl1 vdd vss gsb_pufcell_1
Xone5 off bl1 vdd vss gsb_pufcell_1
Xone6 off bl1 vdd vss gsb_pufcell_1
Xone7 off bl1 vdd vss gsb_pufcell_1
Cwire1 bl1 vss {wire_cap}
Xlatch1 bl1 vref clk bl1 q1 vdd vss gsb_pufsa_1

* column that reads a stored 0
Xzero0 sel bl0 vdd vss gsb_pufcell_1
Xzero1 off bl0 vdd vss gsb_pufcell_1
Xzero2 off bl0 vdd vss gsb_pufcell_1
Xzero3 off bl0 vdd vss gsb_pufcell_1
Xzero4 off bl0 vdd vss gsb_pufcell_1
Xzero5 off bl0 vdd vss gsb_pufcell_1
Xzero6 off bl0 vdd vss gsb_pufcell_1
Xzero7 off bl0 vdd vss gsb_pufcell_1
Cwire0 bl0 vss {wire_cap}
Xlatch0 bl0 vref clk bl0 q0 vdd vss gsb_pufsa_1

Xreference vref vdd vss gsb_refgen_1

.nodeset v(xone0.q)={vdd} v(xone0.qb)=0
+ v(xone1.q)=0 v(xone1.qb)={vdd} v(xone2.q)=0 v(xone2.qb)={vdd} v(xone3.q)=0 v(xone3.qb)={vdd}
+ v(xone4.q)=0 v(xone4.qb)={vdd} v(xone5.q)=0 v(xone5.qb)={vdd} v(xone6.q)=0 v(xone6.qb)={vdd}
+ v(xone7.q)=0 v(xone7.qb)={vdd}
+ v(xzero0.q)=0 v(xzero0.qb)={vdd}
+ v(xzero1.q)={vdd} v(xzero1.qb)=0 v(xzero2.q)={vdd} v(xzero2.qb)=0 v(xzero3.q)={vdd} v(xzero3.qb)=0
+ v(xzero4.q)={vdd} v(xzero4.qb)=0 v(xzero5.q)={vdd} v(xzero5.qb)=0 v(xzero6.q)={vdd} v(xzero6.qb)=0
+ v(xzero7.q)={vdd} v(xzero7.qb)=0

.control
set num_threads=1
op
let margin_high_mv = (v(bl1) - v(vref)) * 1000
let margin_low_mv = (v(vref) - v(bl0)) * 1000
let margin_mv = min(margin_high_mv, margin_low_mv)
let stored_one = v(xone0.q)
let stored_zero = v(xzero0.q)
echo "margin_high_mv = $&margin_high_mv"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_mv = $&margin_mv"
echo "vbl1_v = $&v(bl1)"
echo "vbl0_v = $&v(bl0)"
echo "vref_v = $&v(vref)"
echo "stored_one_v = $&stored_one"
echo "stored_zero_v = $&stored_zero"
.endc
.end
