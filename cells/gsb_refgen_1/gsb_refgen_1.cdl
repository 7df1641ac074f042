* gsb_refgen_1: self-tracking read reference. MP1 and MPT copy the bit's pull-up path with both
* PMOS on; ML is the column's bit-line load made 1.5 times wider, so VREF sits below a stored 1
* and above a stored 0 at every corner. MC is a reservoir on VREF against the sense latches'
* kickback, a PMOS with its gate on VREF and its channel inverted.
.SUBCKT gsb_refgen_1 VREF VDD VSS
*.PININFO VREF:O VDD:B VSS:B
MP1 X VSS VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPT VREF VSS X VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
ML VREF VDD VSS VSS sg13_lv_nmos m=1 w=450n l=1000n ng=1
MC VDD VREF VDD VDD sg13_lv_pmos m=1 w=4000n l=1000n ng=4
.ENDS
