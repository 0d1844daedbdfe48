* the capacitor C3 reaches a net that the schematic lacks
.subckt ev_dff_qqn CLK D Q QN VDD VNW VSS
C0 mb VSS 1.0f
C1 mb VNW 500a
C2 MB m 0.00025p
C3 m xnet 2e-15
C4 D VSS 3f
C5 VDD VSS 4f
.ends
