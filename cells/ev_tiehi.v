// Constant one of the evwell library, functional model.
module ev_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule
