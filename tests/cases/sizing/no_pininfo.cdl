* inverter whose pins have no directions
.SUBCKT ev_inv_1 A Y VDD VNW VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=1.085u l=0.13u ng=1 m=1
.ENDS
