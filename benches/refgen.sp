* refgen: the reference's enable time and its supply current with RE_N low and high
* gsb_refgen_1 on its own supply, with four gsb_pufsa_1 inputs on VREF as in the block, their
* CLK low and their bit lines at VSS. RE_N is high at the operating point, which holds VREF at
* VSS, and falls at 1 ns. The enable time runs from RE_N's midpoint to VREF's last crossing of
* 5 mV below its final level, which is taken at the end of the run, where VREF has stopped moving.
.param enable_at = 1n
.param slew = 0.0966n

VVDD vdd 0 {vdd}
VREFVDD vdd_reference 0 {vdd}
VVSS vss 0 0
VCLK clk 0 0
VBL1 bl1 0 0
VBL2 bl2 0 0
VBL3 bl3 0 0
VBL4 bl4 0 0
VREN ren 0 pwl(0 {vdd} {enable_at} {vdd} {enable_at + slew / 0.6} 0)
Xreference ren vref vdd_reference vss gsb_refgen_1
Xlatch1 bl1 vref clk bl1 q1 vdd vss gsb_pufsa_1
Xlatch2 bl2 vref clk bl2 q2 vdd vss gsb_pufsa_1
Xlatch3 bl3 vref clk bl3 q3 vdd vss gsb_pufsa_1
Xlatch4 bl4 vref clk bl4 q4 vdd vss gsb_pufsa_1

.control
set num_threads=1
* VREF moves slowly after RE_N's edge, so steps up to 100 ps hold the enable time within 0.2%.
tran 20p 81n 0 100p
let half = v(vdd)[0] / 2
let idle_ua = -1e6 * i(vrefvdd)[0]
let final_v = v(vref)[length(v(vref)) - 1]
let within_v = final_v - 0.005
meas tran enabled_current avg i(vrefvdd) from=76n to=80.9n
meas tran drift_v find v(vref) at=71n
meas tran enabled_at when v(vref)=$&within_v cross=last
meas tran ren_mid when v(ren)=$&half fall=1
let enable_ns = (enabled_at - ren_mid) * 1e9
let enabled_ua = -1e6 * enabled_current
let drift_mv = (final_v - drift_v) * 1000
echo "vref_v = $&final_v"
echo "enable_ns = $&enable_ns"
echo "idle_ua = $&idle_ua"
echo "enabled_ua = $&enabled_ua"
echo "drift_mv = $&drift_mv"
.endc
.end
