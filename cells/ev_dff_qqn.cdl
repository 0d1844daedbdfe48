* ev_dff_qqn, Q = D at the rising CLK edge, QN = !Q
* sized by evwell/sizing.py at tt (doc/sizing.md)
.SUBCKT ev_dff_qqn CLK D Q QN VDD VNW VSS
*.PININFO CLK:I D:I Q:O QN:O VDD:B VNW:B VSS:B
*.STORAGE M MB
*.STORAGE S SB
* CLOCK PAIR
MN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 CLKB CLK VDD VNW sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN2 CLKBB CLKB VSS VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MP2 CLKBB CLKB VDD VNW sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
* D INPUT INVERTER AND TRANSMISSION GATE, open while CLK is low
MN3 DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP3 DB D VDD VNW sg13_lv_pmos w=0.67u l=0.13u ng=1 m=1
MN4 MB CLKB DB VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP4 MB CLKBB DB VNW sg13_lv_pmos w=0.54u l=0.13u ng=1 m=1
* MASTER, forward inverter and clocked keeper on MB
MN5 M MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP5 M MB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN6 MB CLKBB KMN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN7 KMN M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP6 MB CLKB KMP VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP7 KMP M VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* COPIES OF THE MASTER
MN8 MBB MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP8 MBB MB VDD VNW sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
MN9 MBD M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP9 MBD M VDD VNW sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
* SLAVE TRANSMISSION GATES, open while CLK is high
MN10 S CLKBB MBB VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP10 S CLKB MBB VNW sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
MN11 SB CLKBB MBD VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP11 SB CLKB MBD VNW sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
* SLAVE, inverter and clocked keeper on S
MN12 SB S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP12 SB S VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN13 S CLKB KSN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN14 KSN SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP13 S CLKBB KSP VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP14 KSP SB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* OUTPUTS
MN15 Q SB VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1 m=1
MP15 Q SB VDD VNW sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN16 QN S VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1 m=1
MP16 QN S VDD VNW sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ENDS
