* gsb_refgen_1: self-tracking read reference. MP1 and MPT copy the bit's pull-up path, MP1 always
* on and MPT, the copy of the bit's transfer gate, driven by RE_N as RWL_N drives the bit's. With
* RE_N low, ML sets VREF below a stored 1 and above a stored 0 at every corner. With RE_N high, ML
* holds VREF at VSS and the cell draws leakage only. MC is a reservoir on VREF against the sense
* latches' kickback, a PMOS with its gate on VREF and its channel inverted.
* The reference is three units in parallel, since it carries four latch inputs where a bit line
* carries one and needs about three bit lines' worth of capacitance and drive. Each unit is two
* fingers of MP1 and MPT, as the bit draws them, and one finger of ML, 1.5 times the column's
* bit-line load. MC has ten fingers of 1.2/1.0 um, 12 um2 of gate in all.
.SUBCKT gsb_refgen_1 RE_N VREF VDD VSS
*.PININFO RE_N:I VREF:O VDD:B VSS:B
MP1 X VSS VDD VDD sg13_lv_pmos m=1 w=900n l=130n ng=6
MPT VREF RE_N X VDD sg13_lv_pmos m=1 w=900n l=130n ng=6
ML VREF VDD VSS VSS sg13_lv_nmos m=1 w=1350n l=1000n ng=3
MC VDD VREF VDD VDD sg13_lv_pmos m=1 w=12000n l=1000n ng=10
.ENDS
