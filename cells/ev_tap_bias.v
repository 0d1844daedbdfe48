// Well tap of the evwell library, no logic.
module ev_tap_bias ();
endmodule
