* Four schematic sense latches clocked together on one reference, two columns storing 1 and two 0,
* with the reservoir on VREF as a parameter
.include corner.inc
.include cells.inc
.param reservoir_width=4u line_cap=10.2f
VDD vdd 0 {vdd}
VRWL rwl 0 0
VCLK clk 0 pwl(0 0 2n 0 2.02n {vdd})
Xref vref vdd 0 ref
Xb1 rwl bl1 vdd 0 bit
Xb2 rwl bl2 vdd 0 bit
Xb3 rwl bl3 vdd 0 bit
Xb4 rwl bl4 vdd 0 bit
C1 bl1 0 {line_cap}
C2 bl2 0 {line_cap}
C3 bl3 0 {line_cap}
C4 bl4 0 {line_cap}
Xs1 bl1 vref clk bl1 q1 vdd 0 sa
Xs2 bl2 vref clk bl2 q2 vdd 0 sa
Xs3 bl3 vref clk bl3 q3 vdd 0 sa
Xs4 bl4 vref clk bl4 q4 vdd 0 sa
CL1 q1 0 5f
CL2 q2 0 5f
CL3 q3 0 5f
CL4 q4 0 5f
.ic v(xb1.q)={vdd} v(xb1.qb)=0 v(xb2.q)={vdd} v(xb2.qb)=0 v(xb3.q)=0 v(xb3.qb)={vdd}
+ v(xb4.q)=0 v(xb4.qb)={vdd} v(xs1.qi)=0 v(xs1.qn)={vdd} v(xs2.qi)=0 v(xs2.qn)={vdd}
+ v(xs3.qi)={vdd} v(xs3.qn)=0 v(xs4.qi)={vdd} v(xs4.qn)=0
.control
set num_threads=1
foreach width 0.15u 2u 4u
 alterparam reservoir_width=$width
 reset
 tran 2p 4.5n
 let half = v(vdd)[0] / 2
 meas tran vref_v find v(vref) at=1.9n
 meas tran vbl1_v find v(bl1) at=1.9n
 meas tran vref_peak_v max v(vref) from=1.9n to=4n
 meas tran clk_q1_ns trig v(clk) val=$&half rise=1 targ v(q1) val=$&half rise=1
 meas tran clk_q3_ns trig v(clk) val=$&half rise=1 targ v(q3) val=$&half fall=1
 let q1 = v(q1)[length(v(q1))-1]
 let q3 = v(q3)[length(v(q3))-1]
 echo "reservoir $width/1u vref_v = $&vref_v vref_peak_v = $&vref_peak_v vbl1_v = $&vbl1_v clk_q1_ns = $&clk_q1_ns clk_q3_ns = $&clk_q3_ns q1_v = $&q1 q3_v = $&q3"
end
quit
.endc
.end
