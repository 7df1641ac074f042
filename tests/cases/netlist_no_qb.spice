* no QB node at all
.subckt gsb_pufcell_1 RWL_N LBL VDD VSS
Cw0 q VSS 1.0e-15
.ends gsb_pufcell_1
