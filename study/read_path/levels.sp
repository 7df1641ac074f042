* Bit-line levels against the load: a stored 1 on the column's load and the reference on a load
* 1.5 times wider, for load widths and lengths around the plan's 0.15/1.0 um
.include corner.inc
.param load_width=0.15u load_length=1u
.subckt pullup RWL_N LBL VDD VSS
XP1 q VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XPT LBL RWL_N q VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
.ends
VDD vdd 0 {vdd}
Xbit 0 bl1 vdd 0 pullup
XL1 bl1 vdd 0 0 sg13_lv_nmos w={load_width} l={load_length}
Xreplica 0 vref vdd 0 pullup
XRL vref vdd 0 0 sg13_lv_nmos w={1.5*load_width} l={load_length}
.control
set num_threads=1
foreach length 1u 0.5u 0.3u
 foreach width 0.15u 0.3u 0.6u
  alterparam load_width=$width
  alterparam load_length=$length
  reset
  op
  let high_mv = (v(bl1)-v(vref))*1000
  let low_mv = v(vref)*1000
  echo "load $width/$length vbl1_v = $&v(bl1) vref_v = $&v(vref) margin_high_mv = $&high_mv margin_low_mv = $&low_mv"
 end
end
quit
.endc
.end
