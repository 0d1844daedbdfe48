library ({view}) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_1x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186");
    index_2 ("0.001, 0.0234, 0.3");
  }
  cell (ev_case_1) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_1x3) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0234, 0.3");
          values ("{rise}");
        }
        cell_fall (delay_1x3) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0234, 0.3");
          values ("{fall}");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_1x3) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0234, 0.3");
          values ("{rise}");
        }
        cell_fall (delay_1x3) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0234, 0.3");
          values ("{fall}");
        }
      }
    }
  }
  cell (ev_case_tie) {
    area : 3.0;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
}
