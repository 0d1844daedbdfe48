* a third cell without logic, which has no generator
.SUBCKT ev_tap_two VDD VNW VSS
*.PININFO VDD:B VNW:B VSS:B
.ENDS
