* small cell for the LEF writer's tests
.SUBCKT lef_cell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
