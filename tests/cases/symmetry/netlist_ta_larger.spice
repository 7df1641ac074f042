* TA's wiring 2.041% above TB's, 2.0002% apart against the larger, just past the limit
* GA and GB, DA and DB equal
.subckt gsb_trng_1 CLK Q VDD VSS
X0 ta tb ga VSS sg13_lv_nmos w=1u l=0.5u
X1 tb ta gb VSS sg13_lv_nmos w=1u l=0.5u
Cw0 ta VSS 1.02041e-15
Cw1 tb VSS 1.0e-15
Cw2 ta tb 0.0
Cw3 ga VSS 2.0e-15
Cw4 gb VSS 2.0e-15
Cw5 da VSS 0.5e-15
Cw6 db VSS 0.5e-15
.ends gsb_trng_1
