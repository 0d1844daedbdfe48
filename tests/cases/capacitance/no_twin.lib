library ({view}) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_other_2) {
    area : 7.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
