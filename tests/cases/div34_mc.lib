library (div34_mc_test) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.08, 0.25");
    index_2 ("0.03, 0.09, 0.3");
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
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.031, 0.032, 0.033", "0.034, 0.035, 0.036", "0.037, 0.038, 0.039");
        }
        fall_constraint (constraint_3x3) {
          values ("0.041, 0.042, 0.043", "0.044, 0.045, 0.046", "0.047, 0.048, 0.049");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.025, 0.031, 0.047", "0.019, 0.025, 0.041", "0.004, 0.010, 0.026");
        }
        fall_constraint (constraint_3x3) {
          values ("0.060, 0.071, 0.102", "0.054, 0.065, 0.096", "0.042, 0.053, 0.084");
        }
      }
    }
  }
}
