* gsb_pufcell_1: PUF bit read through a PMOS transfer gate onto the local bit line.
* The dummy PMOS mirrors the transfer gate on QB: it is held off by its gate at VDD, and its
* source sits at VSS as the transfer gate's sits at LBL, which the column's load holds low.
.SUBCKT gsb_pufcell_1 RWL_N LBL VDD VSS
*.PININFO RWL_N:I LBL:B VDD:B VSS:B
MN1 Q QB VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=2
MN2 QB Q VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=2
MP1 Q QB VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MP2 QB Q VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPT LBL RWL_N Q VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPD VSS VDD QB VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
.ENDS
