* gsb_tap2h: double-height well and substrate tap
.SUBCKT gsb_tap2h VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
