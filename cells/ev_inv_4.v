// Inverter of the evwell library at four times the drive, functional model.
module ev_inv_4 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
