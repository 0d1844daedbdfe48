* ev_fill_1 without its VNW port
.SUBCKT ev_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
