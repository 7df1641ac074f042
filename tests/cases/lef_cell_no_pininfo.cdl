* the subcircuit has no *.PININFO line
.SUBCKT lef_cell A Y VDD VSS
.ENDS
