* Test input: legs in parallel, some identical and some not, and a device in another cell.
.subckt other a b
X0 a b VSS VSS sg13_lv_nmos w=0.15u l=5u
X1 a b VSS VSS sg13_lv_nmos w=0.15u l=5u
.ends
.subckt gsb_trng_1 CLK TRIM[0] Q VDD VSS
X0 ha TRIM[0] ga VSS sg13_lv_nmos ad=1.1p w=0.15u l=5u
X1 ha TRIM[0] ga VSS sg13_lv_nmos ad=1.1p w=0.15u l=5u m=2
X2 ha TRIM[0] ga VSS sg13_lv_nmos ad=1.2p w=0.15u l=5u
X3 ha TRIM[0] ga VSS sg13_lv_nmos
+ ad=1.1p w=0.15u l=5u
X4 ga TRIM[0] ha VSS sg13_lv_nmos ad=1.1p w=0.15u l=5u
C0 ha VSS 1f
C1 ha VSS 1f
.ends
