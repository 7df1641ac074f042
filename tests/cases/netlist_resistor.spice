* a wire resistor, which splits the node the check sums
.subckt gsb_pufcell_1 RWL_N LBL VDD VSS
Cw0 q VSS 1.0e-15
Cw1 qb VSS 1.0e-15
Rw0 q q__1 12.5
.ends gsb_pufcell_1
