// Inverter of the evwell library, functional model.
module ev_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
