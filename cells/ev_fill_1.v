// Filler of the evwell library, no logic.
module ev_fill_1 ();
endmodule
