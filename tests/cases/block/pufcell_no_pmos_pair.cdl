* gsb_pufcell_1 without MP2, so its PMOS are no cross-coupled pair, for the power-up generator's tests
.SUBCKT gsb_pufcell_1 RWL_N LBL VDD VSS
MN1 Q QB VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=2
MN2 QB Q VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=2
MP1 Q QB VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPT LBL RWL_N Q VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
MPD VSS VDD QB VDD sg13_lv_pmos m=1 w=300n l=130n ng=2
.ENDS
