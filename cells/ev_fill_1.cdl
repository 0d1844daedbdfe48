* ev_fill_1, filler: continues the rails, the VNW track, the wells and both tap bands
.SUBCKT ev_fill_1 VDD VNW VSS
*.PININFO VDD:B VNW:B VSS:B
.ENDS
