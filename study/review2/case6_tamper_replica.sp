* Case 6: sensing replica (0.15 um load) against the reference (0.225 um load)
.include corner.inc

VDD vdd 0 {vdd}

* sensing replica
XSP1 xs 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XSPT vsense 0 xs vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XSL vsense vdd 0 0 sg13_lv_nmos w=0.15u l=1u

* reference
XRP1 xr 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XRPT vref 0 xr vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XRL vref vdd 0 0 sg13_lv_nmos w=0.225u l=1u

.control
set num_threads=1

* supply from 0.8 to 1.32 V at 25 C
option temp=25
dc VDD 0.8 1.32 0.01
let d = 1000*(v(vsense) - v(vref))
let dmin = vecmin(d)
let dmax = vecmax(d)
echo "supply_sweep_diff_min_mv = $&dmin"
echo "supply_sweep_diff_max_mv = $&dmax"
let d_low = d[0]
let d_high = d[length(d)-1]
echo "supply_sweep_diff_0v80_mv = $&d_low"
echo "supply_sweep_diff_1v32_mv = $&d_high"

* temperature from -40 to 175 C at 1.08 V
alter VDD dc=1.08
dc temp -40 175 5
let d = 1000*(v(vsense) - v(vref))
let dmin = vecmin(d)
let dmax = vecmax(d)
echo "temp_sweep_diff_min_mv = $&dmin"
echo "temp_sweep_diff_max_mv = $&dmax"
let d_cold = d[0]
let d_hot = d[length(d)-1]
echo "temp_sweep_diff_m40c_mv = $&d_cold"
echo "temp_sweep_diff_175c_mv = $&d_hot"

* target line: 0.9 V at 25 C rising 1 mV/C reaches 1.08 V at
let t_hot = 25 + (1.08 - 0.9)/1e-3
echo "target_line_hot_c = $&t_hot"
quit
.endc
.end
