* inverter whose output never reaches the measured level
.lib cornerMOSlv.lib mos_tt
.subckt inv Y A VDD VNW VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 1.1n 1.2)
x1 y a vdd vdd 0 inv
c1 y 0 10f

.tran 1p 2n
.meas tran out_fall when v(y)=0.6 fall=1
.meas tran out_below when v(y)=-0.6 fall=1
.end
