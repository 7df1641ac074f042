* Test input: the random-bit latch with its port TRIM[12] missing.
.subckt gsb_trng_1 CLK TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] TRIM[7] TRIM[8] TRIM[9] TRIM[10] TRIM[11] Q VDD VSS
XM1 Q CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
