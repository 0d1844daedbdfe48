// Two inverters, enough to floorplan a few rows.
module tiny (
    input  wire a,
    output wire y
);
  wire middle;
  ev_inv_1 first  (.A(a), .Y(middle));
  ev_inv_1 second (.A(middle), .Y(y));
endmodule
