* gsb_trng_1: metastable random-bit latch with its whole trim inside the cell.
* While CLK is low the pair's nodes TA and TB are shorted at the trip point; when CLK rises they are
* released and thermal noise decides. The NMOS sources of each side return through a weak footer
* (GA, GB), whose coarse legs TRIM[5:0] move from side B to side A, and below it a strong footer
* (HA, HB), whose fine legs TRIM[12:6] sit on side A only. Raising either code lowers the balance
* toward TA low. NAND gates pass TA and TB while CLK is high, through inverters to a NOR SR latch,
* and Q is high when TA won. A small NMOS on CLKN holds each NAND's inner node at VSS while CLK is
* low, so that the node keeps no charge from the previous decision. The inverters keep the held
* bit's load off the NAND outputs, which couple back into TA and TB. No latch node leaves the
* cell. The random-bit study sized it.
.SUBCKT gsb_trng_1 CLK TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] TRIM[7] TRIM[8] TRIM[9] TRIM[10] TRIM[11] TRIM[12] Q VDD VSS
*.PININFO CLK:I TRIM[0]:I TRIM[1]:I TRIM[2]:I TRIM[3]:I TRIM[4]:I TRIM[5]:I TRIM[6]:I TRIM[7]:I TRIM[8]:I TRIM[9]:I TRIM[10]:I TRIM[11]:I TRIM[12]:I Q:O VDD:B VSS:B
MCN CLKN CLK VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MCP CLKN CLK VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MNA TA TB GA VSS sg13_lv_nmos m=1 w=1000n l=500n ng=1
MPA TA TB VDD VDD sg13_lv_pmos m=1 w=2000n l=500n ng=1
MNB TB TA GB VSS sg13_lv_nmos m=1 w=1000n l=500n ng=1
MPB TB TA VDD VDD sg13_lv_pmos m=1 w=2000n l=500n ng=1
MEN TA CLKN TB VSS sg13_lv_nmos m=1 w=4000n l=130n ng=1
MEP TA CLK TB VDD sg13_lv_pmos m=1 w=2000n l=130n ng=1
MFA GA VDD HA VSS sg13_lv_nmos m=1 w=300n l=260n ng=1
MFB GB VDD HB VSS sg13_lv_nmos m=1 w=300n l=260n ng=1
MHA HA VDD VSS VSS sg13_lv_nmos m=1 w=1000n l=130n ng=1
MHB HB VDD VSS VSS sg13_lv_nmos m=1 w=1000n l=130n ng=1
MCA0 GA TRIM[0] HA VSS sg13_lv_nmos m=1 w=150n l=5000n ng=1
MCB0 GB TRIMN0 HB VSS sg13_lv_nmos m=1 w=150n l=5000n ng=1
MIN0 TRIMN0 TRIM[0] VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MIP0 TRIMN0 TRIM[0] VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MCA1 GA TRIM[1] HA VSS sg13_lv_nmos m=2 w=150n l=5000n ng=1
MCB1 GB TRIMN1 HB VSS sg13_lv_nmos m=2 w=150n l=5000n ng=1
MIN1 TRIMN1 TRIM[1] VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MIP1 TRIMN1 TRIM[1] VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MCA2 GA TRIM[2] HA VSS sg13_lv_nmos m=4 w=150n l=5000n ng=1
MCB2 GB TRIMN2 HB VSS sg13_lv_nmos m=4 w=150n l=5000n ng=1
MIN2 TRIMN2 TRIM[2] VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MIP2 TRIMN2 TRIM[2] VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MCA3 GA TRIM[3] HA VSS sg13_lv_nmos m=8 w=150n l=5000n ng=1
MCB3 GB TRIMN3 HB VSS sg13_lv_nmos m=8 w=150n l=5000n ng=1
MIN3 TRIMN3 TRIM[3] VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MIP3 TRIMN3 TRIM[3] VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MCA4 GA TRIM[4] HA VSS sg13_lv_nmos m=16 w=150n l=5000n ng=1
MCB4 GB TRIMN4 HB VSS sg13_lv_nmos m=16 w=150n l=5000n ng=1
MIN4 TRIMN4 TRIM[4] VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MIP4 TRIMN4 TRIM[4] VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MCA5 GA TRIM[5] HA VSS sg13_lv_nmos m=32 w=150n l=5000n ng=1
MCB5 GB TRIMN5 HB VSS sg13_lv_nmos m=32 w=150n l=5000n ng=1
MIN5 TRIMN5 TRIM[5] VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MIP5 TRIMN5 TRIM[5] VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MFI0 HA TRIM[6] VSS VSS sg13_lv_nmos m=1 w=150n l=4200n ng=1
MFI1 HA TRIM[7] VSS VSS sg13_lv_nmos m=2 w=150n l=4200n ng=1
MFI2 HA TRIM[8] VSS VSS sg13_lv_nmos m=4 w=150n l=4200n ng=1
MFI3 HA TRIM[9] VSS VSS sg13_lv_nmos m=8 w=150n l=4200n ng=1
MFI4 HA TRIM[10] VSS VSS sg13_lv_nmos m=16 w=150n l=4200n ng=1
MFI5 HA TRIM[11] VSS VSS sg13_lv_nmos m=32 w=150n l=4200n ng=1
MFI6 HA TRIM[12] VSS VSS sg13_lv_nmos m=64 w=150n l=4200n ng=1
MGA1 DA CLK GA2 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MGA2 GA2 TA VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MGA3 DA TA VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MGA4 DA CLK VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MGA5 GA2 CLKN VSS VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MGB1 DB CLK GB2 VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MGB2 GB2 TB VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MGB3 DB TB VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MGB4 DB CLK VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MGB5 GB2 CLKN VSS VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
MBA DAN DA VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MBB DAN DA VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MBC DBN DB VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MBD DBN DB VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MSA1 QN DAN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MSA2 QN QI VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MSA3 SA3 DAN VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MSA4 QN QI SA3 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MSB1 QI DBN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MSB2 QI QN VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MSB3 SB3 DBN VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MSB4 QI QN SB3 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MON Q QN VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MOP Q QN VDD VDD sg13_lv_pmos m=1 w=1000n l=130n ng=1
.ENDS
