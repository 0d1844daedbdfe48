* ev_inv_1 as drawn in its schematic, with no wiring capacitance
.subckt ev_inv_1 A Y VDD VNW VSS
X0 Y A VDD VNW sg13_lv_pmos w=1.085u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ev_inv_1
