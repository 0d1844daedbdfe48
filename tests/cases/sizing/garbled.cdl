* inverter with a device line that names no model
.SUBCKT ev_inv_1 A Y VDD VNW VSS
*.PININFO A:I Y:O VDD:B VNW:B VSS:B
MN1 Y A VSS VSS w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
