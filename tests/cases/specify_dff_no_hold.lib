library (rodivo_typ_1p20V_25C) {
  comment : "written by rodivo.characterize from ngspice runs on the netlists that signoff extract writes";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.3;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  in_place_swap_mode : match_footprint;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
    index_2 ("0.5, 2, 5, 12, 30");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
    index_2 ("0.5, 2, 5, 12, 30");
  }
  power_lut_template (input_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.07, 0.3");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.07, 0.3");
    index_2 ("0.01, 0.07, 0.3");
  }
  lu_table_template (pulse_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.07, 0.3");
  }
  cell (rodivo_tspc_dff_1) {
    area : 36.288;
    cell_leakage_power : 2.1489e+06;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "CLK & !D & !Q & QN";
      value : 256.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !Q & QN";
      value : 219.65;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !Q & QN";
      value : 1.7189e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & Q & !QN";
      value : 276.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !Q & QN";
      value : 211.64;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & Q & !QN";
      value : 290.89;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & Q & !QN";
      value : 338.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & Q & !QN";
      value : 298.9;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.9664;
      rise_capacitance : 4.9514;
      fall_capacitance : 4.9813;
      internal_power () {
        rise_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("1.1125, 0.96859, 1.1423");
        }
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("5.3299, 5.5238, 6.5386");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.11144, 0.14168, 0.506");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.089846, 0.13029, 0.506");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.002;
      rise_capacitance : 1.9859;
      fall_capacitance : 2.0181;
      internal_power () {
        rise_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.022804, -0.39466, -1.1866");
        }
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("3.5364, 3.643, 4.4647");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.032813, 0.057563, 0.092827", \
            "0.043812, 0.065562, 0.10383", \
            "0.02119, 0.04294, 0.060204" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.067969, 0.087219, 0.14862", \
            "0.084469, 0.10672, 0.15612", \
            "0.15056, 0.16681, 0.21021" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 30;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.106, 0.11189, 0.12267, 0.1452, 0.19852", \
            "0.11699, 0.12294, 0.13386, 0.15665, 0.21016", \
            "0.13497, 0.14103, 0.15205, 0.17506, 0.22906", \
            "0.16518, 0.17125, 0.1823, 0.20552, 0.25979", \
            "0.20835, 0.21477, 0.22631, 0.2501, 0.30491" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.052909, 0.056413, 0.066308, 0.091916, 0.162", \
            "0.05394, 0.057362, 0.067113, 0.092679, 0.16255", \
            "0.055018, 0.058372, 0.068063, 0.09341, 0.163", \
            "0.056338, 0.059549, 0.068876, 0.093912, 0.16324", \
            "0.061025, 0.063736, 0.0727, 0.096552, 0.16429" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.15559, 0.16046, 0.16953, 0.18893, 0.23523", \
            "0.16744, 0.17234, 0.18142, 0.20085, 0.24712", \
            "0.18644, 0.19136, 0.20043, 0.21987, 0.26612", \
            "0.21718, 0.22212, 0.23118, 0.25062, 0.29692", \
            "0.26202, 0.2669, 0.27601, 0.29544, 0.34172" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.039003, 0.042588, 0.050812, 0.071261, 0.12544", \
            "0.039118, 0.042683, 0.050853, 0.07117, 0.12547", \
            "0.039199, 0.042785, 0.05092, 0.071221, 0.12548", \
            "0.039247, 0.042838, 0.050969, 0.071367, 0.1254", \
            "0.039345, 0.042925, 0.051104, 0.071363, 0.12564" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "6.9961, 7.1477, 7.3562, 7.6051, 7.8575", \
            "6.9666, 7.1228, 7.3412, 7.6026, 7.8796", \
            "6.9405, 7.0972, 7.3135, 7.5809, 7.8877", \
            "6.9534, 7.1, 7.3056, 7.5658, 7.895", \
            "7.0979, 7.2224, 7.3967, 7.6304, 7.976" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "9.7674, 9.9168, 10.141, 10.511, 11.237", \
            "9.7214, 9.8732, 10.099, 10.471, 11.188", \
            "9.7119, 9.8633, 10.088, 10.456, 11.169", \
            "9.7859, 9.9351, 10.155, 10.522, 11.24", \
            "10.091, 10.23, 10.441, 10.808, 11.519" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 30;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.1813, 0.19364, 0.2166, 0.26727, 0.39329", \
            "0.19317, 0.20553, 0.2285, 0.27923, 0.40518", \
            "0.21218, 0.22457, 0.24752, 0.29824, 0.42418", \
            "0.24292, 0.25536, 0.27827, 0.32896, 0.45499", \
            "0.28781, 0.30018, 0.32313, 0.37381, 0.49976" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.017114, 0.023208, 0.035631, 0.064686, 0.14089", \
            "0.017159, 0.023319, 0.035631, 0.064747, 0.14089", \
            "0.017171, 0.023249, 0.035646, 0.064728, 0.14089", \
            "0.017178, 0.023427, 0.035615, 0.064677, 0.14088", \
            "0.01719, 0.023434, 0.035494, 0.064678, 0.14092" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.13406, 0.14763, 0.17259, 0.22729, 0.36258", \
            "0.14523, 0.15885, 0.18395, 0.23877, 0.37418", \
            "0.1634, 0.17712, 0.20233, 0.25729, 0.39304", \
            "0.19377, 0.20749, 0.23272, 0.28787, 0.42385", \
            "0.23766, 0.25164, 0.27721, 0.33275, 0.46898" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.017601, 0.023151, 0.033988, 0.059555, 0.12614", \
            "0.017764, 0.023263, 0.034073, 0.059679, 0.12578", \
            "0.017811, 0.023398, 0.034242, 0.059735, 0.12595", \
            "0.018097, 0.023488, 0.034442, 0.059738, 0.1258", \
            "0.018513, 0.023798, 0.034567, 0.059714, 0.12581" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "9.7674, 9.9168, 10.141, 10.511, 11.237", \
            "9.7214, 9.8732, 10.099, 10.471, 11.188", \
            "9.7119, 9.8633, 10.088, 10.456, 11.169", \
            "9.7859, 9.9351, 10.155, 10.522, 11.24", \
            "10.091, 10.23, 10.441, 10.808, 11.519" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "6.9961, 7.1477, 7.3562, 7.6051, 7.8575", \
            "6.9666, 7.1228, 7.3412, 7.6026, 7.8796", \
            "6.9405, 7.0972, 7.3135, 7.5809, 7.8877", \
            "6.9534, 7.1, 7.3056, 7.5658, 7.895", \
            "7.0979, 7.2224, 7.3967, 7.6304, 7.976" \
          );
        }
      }
    }
  }
}
