* gsb_pufcell_1 with MN2 wider than MN1, for the power-up generator's tests
.SUBCKT gsb_pufcell_1 RWL_N LBL VDD VSS
MN1 Q QB VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=2
MN2 QB Q VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=2
MP1 Q QB VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MP2 QB Q VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPT LBL RWL_N Q VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPD VSS VDD QB VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
.ENDS
