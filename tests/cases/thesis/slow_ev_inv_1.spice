* slow inverter in place of ev_inv_1, design review C2
* Two least-width devices in series on each side, the review's stacked inverter, with the PMOS
* bodies on VNW. With 50 ps edges and equal loads it is about 5.6 times slower than sg13g2_inv_1.
.subckt ev_inv_1 A Y VDD VNW VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XP0 Y A p1 VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XP1 p1 A VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
.ends
