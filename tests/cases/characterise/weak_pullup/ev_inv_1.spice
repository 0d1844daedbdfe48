* ev_inv_1 with a PMOS 20 um long, so Y rises too slowly to reach 80 % in a table run
.subckt ev_inv_1 A Y VDD VNW VSS
X0 Y A VDD VNW sg13_lv_pmos w=0.15u l=20u
X1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ev_inv_1
