* GB's wiring 2.04% above GA's, 1.9992% apart against the larger, just inside the limit
* TA and TB, DA and DB equal
.subckt gsb_trng_1 CLK Q VDD VSS
X0 ta tb ga VSS sg13_lv_nmos w=1u l=0.5u
X1 tb ta gb VSS sg13_lv_nmos w=1u l=0.5u
Cw0 ta VSS 1.0e-15
Cw1 tb VSS 1.0e-15
Cw2 ga VSS 2.0e-15
Cw3 gb VSS 1.6408e-15
Cw4 gb VDD 0.4e-15
Cw5 da VSS 0.5e-15
Cw6 db VSS 0.5e-15
.ends gsb_trng_1
