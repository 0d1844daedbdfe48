* sg13g2_inv_1 with its output named Z, which the kit's Liberty does not have
.subckt sg13g2_inv_1 Z A VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1
