library ({view}) {
  capacitive_load_unit (1, pf);
  cell (ev_case_2) {
    area : 8.0;
    pin ({first}) {
      direction : input;
      capacitance : {first_pf};
    }
    pin ({second}) {
      direction : input;
      capacitance : {second_pf};
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
  cell (ev_tiehi) {
    area : 5.0;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
}
