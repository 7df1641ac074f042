* QB is a device terminal with no wiring capacitance
.subckt gsb_pufcell_1 RWL_N LBL VDD VSS
X0 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 q VSS 1.0e-15
.ends gsb_pufcell_1
