* ev_buf_2 with its first stage only
.SUBCKT ev_buf_2 A X VDD VNW VSS
*.PININFO A:I X:O VDD:B VNW:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 n1 A VDD VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
