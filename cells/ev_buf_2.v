// Buffer of the evwell library, functional model.
module ev_buf_2 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
