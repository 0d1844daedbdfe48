* ev_inv_1 without its PMOS, so Y never rises
.subckt ev_inv_1 A Y VDD VNW VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
C1 Y VSS 1f
.ends ev_inv_1
