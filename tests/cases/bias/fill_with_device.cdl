* ev_fill_1 with a transistor, which a cell without logic must not have
.SUBCKT ev_fill_1 VDD VNW VSS
*.PININFO VDD:B VNW:B VSS:B
MN1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ENDS
