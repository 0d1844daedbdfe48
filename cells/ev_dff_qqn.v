// Rising-edge flip-flop with both outputs of the evwell library, functional model.
`timescale 1ns/1ps
`celldefine
module ev_dff_qqn (CLK, D, Q, QN);
  input CLK, D;
  output Q, QN;
  reg state;

  always @(posedge CLK) state <= D;

  assign Q = state;
  assign QN = ~state;
endmodule
`endcelldefine
