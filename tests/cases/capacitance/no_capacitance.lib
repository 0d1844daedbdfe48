library ({view}) {
  capacitive_load_unit (1, pf);
  cell (ev_case_2) {
    area : 8.0;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
}
