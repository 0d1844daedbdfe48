// Inverter of the evwell library at four times the drive, functional model.
`timescale 1ns/1ps
`celldefine
module ev_inv_4 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  // tt at 96.6 ps and the second load; SDF from Liberty replaces them
  specify
    (A => Y) = (0.115, 0.114);
  endspecify
endmodule
`endcelldefine
