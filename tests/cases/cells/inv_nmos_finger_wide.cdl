* ev_inv_4 with NMOS fingers of 0.745 um, one grid step past the band
.SUBCKT ev_inv_4 A Y VDD VNW VSS
*.PININFO A:I Y:O VDD:B VNW:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.98u l=0.13u ng=4 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
