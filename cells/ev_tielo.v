// Constant zero of the evwell library, functional model.
module ev_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule
