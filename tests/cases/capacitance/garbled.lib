library ({view}) {
  capacitive_load_unit (1, pf);
  cell (ev_case_2) {
    area : 8.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
