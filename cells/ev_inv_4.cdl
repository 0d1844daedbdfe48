* ev_inv_4, Y = !A
* sized by evwell/sizing.py at tt (doc/sizing.md)
.SUBCKT ev_inv_4 A Y VDD VNW VSS
*.PININFO A:I Y:O VDD:B VNW:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.46u l=0.13u ng=4 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=4.42u l=0.13u ng=4 m=1
.ENDS
