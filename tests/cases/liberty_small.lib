library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.07");
    index_2 ("0.5, 5");
  }
  cell (buffer) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ( \
            "0.011, 0.022", \
            "0.033, 0.044" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.08");
          index_2 ("1, 6");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  /* a cell with no pins */
  cell (spare) {
    area : 2;
  }
}
