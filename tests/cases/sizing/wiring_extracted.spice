* extracted netlist of the flip-flop's nets, cut down to its capacitors: MB 1.0 fF to VSS, 500 aF to VNW and
* 0.25 fF to M; M 2e-15 to VDD; D 3 fF to VSS, which the inputs' template wiring stands for
.subckt ev_dff_qqn CLK D Q QN VDD VNW VSS
C0 mb VSS 1.0f
C1 mb VNW 500a
C2 MB m 0.00025p
C3 m VDD 2e-15
C4 D VSS 3f
C5 VDD VSS 4f
.ends
