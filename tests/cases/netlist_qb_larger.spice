* QB's wiring 2.05% above Q's, just past the limit
.subckt gsb_pufcell_1 RWL_N LBL VDD VSS
X0 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 q VSS 1.0e-15
Cw1 qb VSS 1.0205e-15
.ends gsb_pufcell_1
