// Inverter of the evwell library, functional model.
`timescale 1ns/1ps
`celldefine
module ev_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  // tt at 96.6 ps and the second load; SDF from Liberty replaces them
  specify
    (A => Y) = (0.120, 0.120);
  endspecify
endmodule
`endcelldefine
