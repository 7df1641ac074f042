* DB's wiring 2.04% above DA's, 1.9992% apart against the larger, just inside the limit
* TA and TB, GA and GB equal
.subckt gsb_trng_1 CLK Q VDD VSS
X0 da CLK ga2 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 db CLK gb2 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 ta VSS 1.0e-15
Cw1 tb VSS 1.0e-15
Cw2 ga VSS 2.0e-15
Cw3 gb VSS 2.0e-15
Cw4 da VSS 0.5e-15
Cw5 db VSS 0.3102e-15
Cw6 db VDD 0.2e-15
.ends gsb_trng_1
