* ev_inv_1 with a device line cut short
.subckt ev_inv_1 A Y VDD VNW VSS
X0 Y A VDD
X1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ev_inv_1
