* ev_tiehi, L_HI = 1
.SUBCKT ev_tiehi L_HI VDD VNW VSS
*.PININFO L_HI:O VDD:B VNW:B VSS:B
MN1 n1 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP1 L_HI n1 VDD VNW sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
.ENDS
