library (core_setup) {
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.07, 0.3");
    index_2 ("0.01, 0.07, 0.3");
  }
  cell (rodivo_tspc_dff_2) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.010, 0.020, 0.040", \
            "0.030, 0.040, 0.060", \
            "0.050, 0.060, 0.080" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.050, 0.070, 0.120", \
            "0.070, 0.090, 0.140", \
            "0.120, 0.140, 0.180" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.060, 0.040, 0.000", \
            "0.100, 0.080, 0.040", \
            "0.190, 0.170, 0.140" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.040, -0.060, -0.110", \
            "-0.060, -0.080, -0.130", \
            "-0.110, -0.130, -0.170" \
          );
        }
      }
    }
  }
}
