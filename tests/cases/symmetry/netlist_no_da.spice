* no DA node at all
.subckt gsb_trng_1 CLK Q VDD VSS
Cw0 ta VSS 1.0e-15
Cw1 tb VSS 1.0e-15
Cw2 ga VSS 2.0e-15
Cw3 gb VSS 2.0e-15
Cw4 db VSS 0.5e-15
.ends gsb_trng_1
