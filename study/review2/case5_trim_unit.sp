* Case 5: gate capacitance of a minimum MOS capacitor and the trim step it gives
.include corner.inc

* gate in inversion and in depletion, source, drain and bulk grounded
VGI gi 0 dc 1.2 ac 1
XMI 0 gi 0 0 sg13_lv_nmos w=0.15u l=0.13u
VGD gd 0 dc 0 ac 1
XMD 0 gd 0 0 sg13_lv_nmos w=0.15u l=0.13u

* the same device under a slow gate ramp, as a second measurement
VGR gr 0 pwl(0 -0.3 1u 1.5)
XMR 0 gr 0 0 sg13_lv_nmos w=0.15u l=0.13u

.control
set num_threads=1

* ramp first, since the figures below need the AC plot
tran 1n 1u
let cramp = -1e15*i(vgr)/(1.8/1u)
meas tran c_ramp_inversion_ff find cramp when v(gr)=1.2
meas tran c_ramp_depletion_ff find cramp when v(gr)=0

ac lin 1 1meg 1meg
let cinv = -imag(i(vgi))/(2*pi*frequency)
let cdep = -imag(i(vgd))/(2*pi*frequency)
let cinv_ff = 1e15*real(cinv)
let cdep_ff = 1e15*real(cdep)
echo "c_inversion_ff = $&cinv_ff"
echo "c_depletion_ff = $&cdep_ff"

* kT/C on a 10 fF node at 300 K and the step of one unit with 0.3 V common movement
let ktc_mv = 1000*sqrt(1.380649e-23*300/10e-15)
let step_full_mv = 1000*0.3*cinv_ff/10
let step_switched_mv = 1000*0.3*(cinv_ff - cdep_ff)/10
let limit_mv = ktc_mv/2
let ratio_full = step_full_mv/ktc_mv
let ratio_switched = step_switched_mv/ktc_mv
echo "ktc_sigma_mv = $&ktc_mv"
echo "step_limit_mv = $&limit_mv"
echo "step_full_unit_mv = $&step_full_mv"
echo "step_switched_unit_mv = $&step_switched_mv"
echo "step_over_noise_full = $&ratio_full"
echo "step_over_noise_switched = $&ratio_switched"
quit
.endc
.end
