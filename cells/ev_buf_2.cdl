* ev_buf_2, X = A
* sized by evwell/sizing.py at tt (doc/sizing.md)
.SUBCKT ev_buf_2 A X VDD VNW VSS
*.PININFO A:I X:O VDD:B VNW:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP1 n1 A VDD VNW sg13_lv_pmos w=1.13u l=0.13u ng=2 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=1.08u l=0.13u ng=2 m=1
MP2 X n1 VDD VNW sg13_lv_pmos w=1.92u l=0.13u ng=2 m=1
.ENDS
