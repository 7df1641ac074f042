* gsb_pufsa_1: clocked sense latch comparing the local bit line BL with the reference BLB.
* A StrongARM stage with a PMOS input pair, since both inputs sit near ground in use, resets
* its outputs ON and OP low while CLK is low and resolves them when CLK rises. A NOR SR latch
* holds the result while CLK is low, and Q is high when BL was above BLB. ML is the column's
* bit-line load, on its own pin LOAD, which the column joins to BL. The load draws DC current
* while the bit line is high, so it stays off the input pin, whose capacitance is then a gate's.
.SUBCKT gsb_pufsa_1 BL BLB CLK LOAD Q VDD VSS
*.PININFO BL:I BLB:I CLK:I LOAD:B Q:O VDD:B VSS:B
MCN CLKN CLK VSS VSS sg13_lv_nmos m=1 w=800n l=130n ng=1
MCP CLKN CLK VDD VDD sg13_lv_pmos m=1 w=1200n l=130n ng=1
MT T CLKN VDD VDD sg13_lv_pmos m=1 w=4000n l=130n ng=4
MI1 X1 BL T VDD sg13_lv_pmos m=1 w=3000n l=200n ng=3
MI2 X2 BLB T VDD sg13_lv_pmos m=1 w=3000n l=200n ng=3
MP3 ON OP X1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP4 OP ON X2 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN3 ON OP VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN4 OP ON VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MR1 ON CLKN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MR2 OP CLKN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MR3 X1 CLKN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MR4 X2 CLKN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MA1 QI ON VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MA2 QI QN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MA3 A3 ON VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MA4 QI QN A3 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MB1 QN OP VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MB2 QN QI VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MB3 B3 OP VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MB4 QN QI B3 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MON Q QN VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MOP Q QN VDD VDD sg13_lv_pmos m=1 w=1000n l=130n ng=1
ML LOAD VDD VSS VSS sg13_lv_nmos m=1 w=300n l=1000n ng=1
.ENDS
