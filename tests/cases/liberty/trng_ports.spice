* Test input: the random-bit latch's ports in the extracted order, with one device, for decks
* that are written and not run.
.subckt gsb_trng_1 CLK TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] TRIM[7] TRIM[8] TRIM[9] TRIM[10] TRIM[11] TRIM[12] Q VDD VSS
XM1 Q CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
