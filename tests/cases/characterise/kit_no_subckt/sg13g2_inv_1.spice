* a netlist that holds another cell only
.subckt sg13g2_inv_2 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u
.ends sg13g2_inv_2
