library (evwell_tt) {
  cell (ev_inv_1) {
    area : ;
    pin (A) {
