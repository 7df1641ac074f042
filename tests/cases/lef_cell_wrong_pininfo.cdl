* *.PININFO names a port that the subcircuit lacks
.SUBCKT lef_cell A Y VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
.ENDS
