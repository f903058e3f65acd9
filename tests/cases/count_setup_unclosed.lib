library (count_setup) {
  time_unit : "1ns";
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.07, 0.3");
    index_2 ("0.01, 0.07, 0.3");
  }
  cell (rodivo_tspc_div34_4) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (MC) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.120, 0.090, 0.010", \
            "0.110, 0.080, 0.020", \
