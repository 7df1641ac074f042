* Case 1: stored 1 on a bit line with one and with two loads, against the reference
.include corner.inc

.subckt bit q qb rwl_n lbl vdd vss
XP1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XN1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XP2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XN2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XPT lbl rwl_n q vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
.ends

VDD vdd 0 {vdd}
VRWL rwl_n 0 0

* column with one load
Xbit1 q1 qb1 rwl_n bl1 vdd 0 bit
XL1 bl1 vdd 0 0 sg13_lv_nmos w=0.15u l=1u

* column with two loads, one in the column and one in the latch
Xbit2 q2 qb2 rwl_n bl2 vdd 0 bit
XL2a bl2 vdd 0 0 sg13_lv_nmos w=0.15u l=1u
XL2b bl2 vdd 0 0 sg13_lv_nmos w=0.15u l=1u

* stored 0 on a column with one load
Xbit0 q0 qb0 rwl_n bl0 vdd 0 bit
XL0 bl0 vdd 0 0 sg13_lv_nmos w=0.15u l=1u

* reference: the bit's pull-up path against the 1.5x load
XRP1 x 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XRPT vref 0 x vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XRL vref vdd 0 0 sg13_lv_nmos w=0.225u l=1u

.nodeset v(q1)={vdd} v(qb1)=0 v(q2)={vdd} v(qb2)=0 v(q0)=0 v(qb0)={vdd}

.control
set num_threads=1
op
echo "q1_v = $&v(q1)"
echo "q2_v = $&v(q2)"
echo "q0_v = $&v(q0)"
echo "vbl1_one_load_v = $&v(bl1)"
echo "vbl1_two_loads_v = $&v(bl2)"
echo "vbl0_one_load_v = $&v(bl0)"
echo "vref_v = $&v(vref)"
let m1 = 1000*(v(bl1) - v(vref))
let m2 = 1000*(v(bl2) - v(vref))
let m0 = 1000*(v(vref) - v(bl0))
echo "margin_high_one_load_mv = $&m1"
echo "margin_high_two_loads_mv = $&m2"
echo "margin_low_one_load_mv = $&m0"
quit
.endc
.end
