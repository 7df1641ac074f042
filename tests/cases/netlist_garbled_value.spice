* a capacitor whose value cannot be read
.subckt gsb_pufcell_1 RWL_N LBL VDD VSS
Cw0 q VSS 1.0e-15
Cw1 qb VSS 1.0e-1x
.ends gsb_pufcell_1
