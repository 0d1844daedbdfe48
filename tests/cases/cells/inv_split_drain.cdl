* ev_inv_4 whose PMOS drain is not the output
.SUBCKT ev_inv_4 A Y VDD VNW VSS
*.PININFO A:I Y:O VDD:B VNW:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 n1 A VDD VNW sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
