// Buffer of the evwell library, functional model.
`timescale 1ns/1ps
`celldefine
module ev_buf_2 (A, X);
  input A;
  output X;

  assign X = A;

  // tt at 96.6 ps and the second load; SDF from Liberty replaces them
  specify
    (A => X) = (0.162, 0.160);
  endspecify
endmodule
`endcelldefine
