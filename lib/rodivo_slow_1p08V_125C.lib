library (rodivo_slow_1p08V_125C) {
  comment : "written by rodivo.characterize from ngspice runs on the netlists that signoff extract writes; inputs are straight rail-to-rail ramps lasting the slew divided by 0.6";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  voltage_map (VDD, 1.08);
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
  cell (rodivo_inv_1) {
    area : 7.2576;
    cell_leakage_power : 301.31;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A & Y";
      value : 131.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !Y";
      value : 470.7;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.1203;
      rise_capacitance : 3.1196;
      fall_capacitance : 3.1209;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 30;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.020983, 0.028015, 0.041445, 0.072184, 0.14997", \
            "0.024996, 0.032073, 0.045594, 0.076281, 0.1551", \
            "0.029353, 0.03633, 0.049833, 0.08058, 0.15924", \
            "0.037739, 0.045203, 0.058643, 0.089578, 0.16835", \
            "0.044204, 0.053713, 0.067588, 0.098459, 0.17716", \
            "0.062489, 0.077811, 0.099686, 0.13454, 0.21308", \
            "0.083335, 0.10635, 0.14018, 0.19387, 0.28104" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.015826, 0.025317, 0.043902, 0.087842, 0.20192", \
            "0.015874, 0.025225, 0.044188, 0.088412, 0.2014", \
            "0.016637, 0.025173, 0.044217, 0.088331, 0.20134", \
            "0.020926, 0.027955, 0.044491, 0.088118, 0.20046", \
            "0.026516, 0.032295, 0.046922, 0.087707, 0.20128", \
            "0.043731, 0.052206, 0.064601, 0.096532, 0.20111", \
            "0.069173, 0.082211, 0.10139, 0.13158, 0.21434" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.019229, 0.025187, 0.036565, 0.062415, 0.12914", \
            "0.023418, 0.029332, 0.040742, 0.066741, 0.13329", \
            "0.027876, 0.033715, 0.045201, 0.071327, 0.13777", \
            "0.0361, 0.042873, 0.054173, 0.080451, 0.14692", \
            "0.042636, 0.051035, 0.063403, 0.089528, 0.15592", \
            "0.061551, 0.075147, 0.094844, 0.12669, 0.19281", \
            "0.085087, 0.10571, 0.13568, 0.18478, 0.26223" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.012598, 0.020104, 0.035116, 0.06997, 0.16067", \
            "0.012576, 0.020081, 0.035074, 0.069984, 0.16005", \
            "0.013617, 0.020173, 0.035081, 0.069961, 0.15988", \
            "0.017936, 0.022788, 0.035875, 0.07003, 0.15998", \
            "0.022957, 0.027323, 0.038285, 0.070304, 0.15996", \
            "0.039139, 0.04655, 0.056915, 0.079833, 0.16094", \
            "0.063541, 0.075119, 0.09153, 0.11635, 0.17762" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "3.2654, 3.3327, 3.3789, 3.4029, 3.362", \
            "3.1771, 3.2502, 3.3051, 3.3649, 3.3374", \
            "3.1332, 3.1943, 3.2612, 3.3179, 3.3231", \
            "3.0977, 3.1406, 3.2037, 3.2524, 3.2893", \
            "3.0936, 3.1209, 3.1604, 3.2188, 3.2421", \
            "3.1247, 3.1412, 3.1279, 3.1203, 3.1317", \
            "3.2756, 3.2454, 3.2301, 3.1703, 3.0016" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "-0.23829, -0.17343, -0.12589, -0.086708, -0.066721", \
            "-0.32967, -0.2513, -0.17743, -0.11957, -0.084866", \
            "-0.38045, -0.30345, -0.22094, -0.14719, -0.099208", \
            "-0.42935, -0.36643, -0.28151, -0.18974, -0.12166", \
            "-0.44464, -0.39822, -0.32393, -0.22301, -0.14171", \
            "-0.41931, -0.409, -0.37121, -0.29357, -0.1973", \
            "-0.25615, -0.28056, -0.29994, -0.29457, -0.23748" \
          );
        }
      }
    }
  }
  cell (rodivo_tspc_dff_1) {
    area : 36.288;
    cell_leakage_power : 9.9142e+05;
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
      value : 1277.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !Q & QN";
      value : 1121.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !Q & QN";
      value : 7.9216e+06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & Q & !QN";
      value : 1239;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !Q & QN";
      value : 1350.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & Q & !QN";
      value : 1371.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & Q & !QN";
      value : 2264.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & Q & !QN";
      value : 1141.8;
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
      capacitance : 4.8448;
      rise_capacitance : 4.8483;
      fall_capacitance : 4.8414;
      internal_power () {
        rise_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.83466, 0.68055, 0.71402");
        }
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("4.3761, 4.4163, 4.8589");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.16003, 0.19153, 0.506");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.095245, 0.14295, 0.506");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.9264;
      rise_capacitance : 1.9197;
      fall_capacitance : 1.933;
      internal_power () {
        rise_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.10804, -0.13291, -0.58933");
        }
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("2.4905, 2.5674, 3.0349");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.00039063, 0.024359, 0.077884", \
            "-0.027891, -0.0031406, 0.053384", \
            "-0.076146, -0.057396, -0.015872" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.077734, 0.099734, 0.16754", \
            "0.099734, 0.12173, 0.18654", \
            "0.1712, 0.1902, 0.25201" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.069922, 0.047922, 0.020405", \
            "0.10292, 0.080922, 0.056405", \
            "0.20026, 0.17826, 0.15674" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.06875, -0.09075, -0.15306", \
            "-0.09075, -0.11275, -0.17206", \
            "-0.16222, -0.18122, -0.23453" \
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
            "0.16933, 0.17876, 0.19553, 0.23093, 0.31409", \
            "0.18178, 0.19136, 0.20839, 0.24391, 0.32741", \
            "0.2029, 0.21254, 0.22978, 0.26573, 0.34966", \
            "0.23919, 0.24882, 0.26633, 0.30265, 0.38735", \
            "0.29739, 0.30706, 0.32468, 0.36128, 0.44637" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.080077, 0.086284, 0.10179, 0.14193, 0.24973", \
            "0.081338, 0.087199, 0.10294, 0.14275, 0.25069", \
            "0.083034, 0.089102, 0.10426, 0.14382, 0.2512", \
            "0.084627, 0.090404, 0.10597, 0.14503, 0.25181", \
            "0.08738, 0.092745, 0.10779, 0.14617, 0.25255" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.24322, 0.25097, 0.26547, 0.29668, 0.3718", \
            "0.25656, 0.26434, 0.2789, 0.31011, 0.38521", \
            "0.27925, 0.28706, 0.30156, 0.33271, 0.40774", \
            "0.31705, 0.32481, 0.33933, 0.37053, 0.44561", \
            "0.37594, 0.38374, 0.39831, 0.42959, 0.50471" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.059814, 0.066008, 0.079789, 0.11322, 0.20305", \
            "0.059837, 0.066082, 0.080057, 0.11319, 0.20271", \
            "0.059994, 0.066352, 0.079931, 0.11346, 0.20323", \
            "0.060168, 0.066333, 0.080274, 0.11384, 0.20284", \
            "0.06018, 0.066399, 0.080232, 0.11384, 0.20293" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "5.3456, 5.4771, 5.6733, 5.9455, 6.1726", \
            "5.3067, 5.444, 5.6545, 5.9409, 6.1803", \
            "5.2578, 5.3998, 5.6196, 5.9256, 6.2005", \
            "5.2065, 5.3516, 5.5841, 5.9029, 6.2031", \
            "5.2114, 5.3605, 5.5904, 5.8978, 6.2008" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "7.5217, 7.6516, 7.8549, 8.1515, 8.6622", \
            "7.4676, 7.6023, 7.8144, 8.1145, 8.6225", \
            "7.4222, 7.5655, 7.7846, 8.0877, 8.5961", \
            "7.4096, 7.5617, 7.7845, 8.0935, 8.5921", \
            "7.5031, 7.651, 7.8661, 8.1694, 8.666" \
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
            "0.28558, 0.30525, 0.34224, 0.42416, 0.62905", \
            "0.29894, 0.31865, 0.35567, 0.43758, 0.64235", \
            "0.32164, 0.34138, 0.37834, 0.46021, 0.66501", \
            "0.35947, 0.37915, 0.41615, 0.49819, 0.70279", \
            "0.41836, 0.43809, 0.47513, 0.55722, 0.76185" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.026848, 0.036124, 0.055425, 0.10073, 0.21908", \
            "0.026835, 0.036131, 0.055448, 0.10085, 0.219", \
            "0.026834, 0.036164, 0.055391, 0.10093, 0.21909", \
            "0.026875, 0.036339, 0.055424, 0.10085, 0.21904", \
            "0.026846, 0.036148, 0.055442, 0.10073, 0.21903" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.21608, 0.23792, 0.27795, 0.36584, 0.5834", \
            "0.22881, 0.2508, 0.29095, 0.37901, 0.59694", \
            "0.25023, 0.27222, 0.31272, 0.40101, 0.6192", \
            "0.28686, 0.3089, 0.3495, 0.4381, 0.65704", \
            "0.3453, 0.36742, 0.40806, 0.49692, 0.71614" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.028444, 0.037246, 0.05493, 0.096661, 0.20385", \
            "0.028652, 0.037532, 0.055066, 0.096805, 0.20486", \
            "0.028768, 0.037749, 0.055367, 0.09689, 0.20399", \
            "0.029088, 0.037786, 0.055543, 0.096881, 0.20406", \
            "0.029296, 0.038002, 0.055687, 0.097046, 0.20478" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "7.5217, 7.6516, 7.8549, 8.1515, 8.6622", \
            "7.4676, 7.6023, 7.8144, 8.1145, 8.6225", \
            "7.4222, 7.5655, 7.7846, 8.0877, 8.5961", \
            "7.4096, 7.5617, 7.7845, 8.0935, 8.5921", \
            "7.5031, 7.651, 7.8661, 8.1694, 8.666" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "5.3456, 5.4771, 5.6733, 5.9455, 6.1726", \
            "5.3067, 5.444, 5.6545, 5.9409, 6.1803", \
            "5.2578, 5.3998, 5.6196, 5.9256, 6.2005", \
            "5.2065, 5.3516, 5.5841, 5.9029, 6.2031", \
            "5.2114, 5.3605, 5.5904, 5.8978, 6.2008" \
          );
        }
      }
    }
  }
  cell (rodivo_tspc_div23_1) {
    area : 82.253;
    cell_leakage_power : 2.7997e+06;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!CLK & !MC & !Q & QN & !QD & QDN";
      value : 2154;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & Q & !QN & !QD & QDN";
      value : 27421;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !Q & QN & !QD & QDN";
      value : 29542;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & Q & !QN & !QD & QDN";
      value : 6370.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & Q & !QN & !QD & QDN";
      value : 20377;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !Q & QN & QD & !QDN";
      value : 1.0863e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & Q & !QN & !QD & QDN";
      value : 6361.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & !Q & QN & QD & !QDN";
      value : 64469;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !Q & QN & QD & !QDN";
      value : 5.8774e+05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !Q & QN & QD & !QDN";
      value : 2.2177e+05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !Q & QN & !QD & QDN";
      value : 2.1765e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !Q & QN & !QD & QDN";
      value : 2840.4;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "!(Q | (MC & QD))";
    }
    ff (IQD, IQDN) {
      clocked_on : "CLK";
      next_state : "Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 18.546;
      rise_capacitance : 18.555;
      fall_capacitance : 18.536;
      internal_power () {
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("18.909, 18.226, 17.792");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.093445, 0.1272, 0.506");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.082648, 0.13513, 0.506");
        }
      }
    }
    pin (MC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.2371;
      rise_capacitance : 3.2278;
      fall_capacitance : 3.2464;
      internal_power () {
        rise_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("-1.3241, -1.4081, -1.4467");
        }
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("3.6493, 3.6362, 3.624");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.0042969, 0.025953, 0.11302", \
            "-0.034547, -0.0072969, 0.073773", \
            "-0.10222, -0.083973, -0.023903" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.075781, 0.10053, 0.16623", \
            "0.097781, 0.12253, 0.18523", \
            "0.15277, 0.17452, 0.24021" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.013281, -0.011469, -0.091369", \
            "0.043531, 0.021781, -0.055119", \
            "0.11363, 0.094882, 0.041982" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.062891, -0.087641, -0.14522", \
            "-0.084891, -0.10964, -0.17022", \
            "-0.13255, -0.1513, -0.21488" \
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
            "0.20376, 0.22376, 0.26169, 0.34675, 0.5619", \
            "0.21567, 0.23563, 0.27357, 0.3586, 0.57367", \
            "0.23592, 0.25588, 0.29381, 0.37883, 0.59363", \
            "0.26962, 0.28965, 0.32751, 0.41253, 0.62745", \
            "0.3167, 0.33674, 0.37473, 0.45982, 0.67471" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.025653, 0.034476, 0.052595, 0.095195, 0.20624", \
            "0.025726, 0.034605, 0.052595, 0.095232, 0.2059", \
            "0.025726, 0.034493, 0.052605, 0.09527, 0.20599", \
            "0.025746, 0.034573, 0.05258, 0.095232, 0.20614", \
            "0.0257, 0.034526, 0.052555, 0.095273, 0.20608" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.21643, 0.23921, 0.28117, 0.3714, 0.59482", \
            "0.23489, 0.25813, 0.30059, 0.39157, 0.61562", \
            "0.26034, 0.28395, 0.32696, 0.41881, 0.64369", \
            "0.29604, 0.31998, 0.3633, 0.45565, 0.6812", \
            "0.3487, 0.37256, 0.41581, 0.50813, 0.73373" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.028261, 0.036006, 0.05218, 0.091531, 0.19592", \
            "0.02889, 0.03659, 0.052423, 0.091811, 0.19578", \
            "0.02937, 0.037056, 0.05297, 0.091957, 0.19604", \
            "0.029718, 0.037314, 0.053126, 0.092289, 0.19608", \
            "0.029713, 0.037355, 0.05315, 0.092187, 0.19645" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "10.39, 10.434, 10.48, 10.535, 10.598", \
            "9.9734, 10.019, 10.069, 10.116, 10.179", \
            "9.5672, 9.6138, 9.6647, 9.7093, 9.7688", \
            "9.2495, 9.2985, 9.3507, 9.397, 9.456", \
            "9.185, 9.2345, 9.2884, 9.3403, 9.4027" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "5.6106, 5.6555, 5.7071, 5.772, 5.7429", \
            "5.5194, 5.562, 5.6126, 5.6767, 5.6552", \
            "5.4174, 5.4569, 5.5073, 5.5708, 5.5578", \
            "5.3021, 5.3397, 5.3874, 5.4474, 5.4486", \
            "5.2103, 5.2469, 5.2904, 5.3465, 5.3692" \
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
            "0.16935, 0.18126, 0.20166, 0.24178, 0.33201", \
            "0.18697, 0.19938, 0.22045, 0.26146, 0.35254", \
            "0.21158, 0.22433, 0.24611, 0.28812, 0.38014", \
            "0.24676, 0.25984, 0.28192, 0.32461, 0.41734", \
            "0.29932, 0.31239, 0.33448, 0.3771, 0.46983" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.070522, 0.075875, 0.091928, 0.13392, 0.24962", \
            "0.074355, 0.079315, 0.095168, 0.13639, 0.25156", \
            "0.078189, 0.082831, 0.098158, 0.13925, 0.25357", \
            "0.08027, 0.084703, 0.10007, 0.14092, 0.25496", \
            "0.081654, 0.085459, 0.10056, 0.14097, 0.25457" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.16305, 0.17197, 0.18823, 0.22286, 0.30754", \
            "0.17495, 0.18384, 0.20011, 0.23473, 0.31932", \
            "0.19518, 0.2041, 0.22039, 0.25495, 0.33949", \
            "0.22885, 0.23785, 0.2541, 0.28868, 0.37315", \
            "0.27589, 0.28491, 0.30128, 0.33594, 0.42043" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.044993, 0.052946, 0.069969, 0.11127, 0.22125", \
            "0.045215, 0.052946, 0.069997, 0.1114, 0.22108", \
            "0.045143, 0.053103, 0.070018, 0.1113, 0.22087", \
            "0.045396, 0.053183, 0.07004, 0.11127, 0.22116", \
            "0.045368, 0.053297, 0.070241, 0.11137, 0.22114" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "5.6106, 5.6555, 5.7071, 5.772, 5.7429", \
            "5.5194, 5.562, 5.6126, 5.6767, 5.6552", \
            "5.4174, 5.4569, 5.5073, 5.5708, 5.5578", \
            "5.3021, 5.3397, 5.3874, 5.4474, 5.4486", \
            "5.2103, 5.2469, 5.2904, 5.3465, 5.3692" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "10.39, 10.434, 10.48, 10.535, 10.598", \
            "9.9734, 10.019, 10.069, 10.116, 10.179", \
            "9.5672, 9.6138, 9.6647, 9.7093, 9.7688", \
            "9.2495, 9.2985, 9.3507, 9.397, 9.456", \
            "9.185, 9.2345, 9.2884, 9.3403, 9.4027" \
          );
        }
      }
    }
    pin (QD) {
      direction : output;
      function : "IQD";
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
            "0.30437, 0.34041, 0.40704, 0.55607, 0.932", \
            "0.31573, 0.3517, 0.41833, 0.56738, 0.94333", \
            "0.33574, 0.37153, 0.43829, 0.58739, 0.96338", \
            "0.37042, 0.40627, 0.47303, 0.62223, 0.99809", \
            "0.42341, 0.45923, 0.526, 0.67522, 1.0513" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.033934, 0.05144, 0.086988, 0.17199, 0.39201", \
            "0.033836, 0.051355, 0.08701, 0.17202, 0.39217", \
            "0.033826, 0.051227, 0.086892, 0.17187, 0.39223", \
            "0.033855, 0.051283, 0.086988, 0.17184, 0.39223", \
            "0.033838, 0.051314, 0.087006, 0.17199, 0.39225" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.25266, 0.29172, 0.36725, 0.54039, 0.98107", \
            "0.26499, 0.30403, 0.37959, 0.55272, 0.99346", \
            "0.28506, 0.32407, 0.39973, 0.57268, 1.0135", \
            "0.31727, 0.35632, 0.43194, 0.60497, 1.0458", \
            "0.36006, 0.39906, 0.47464, 0.6478, 1.0886" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.035638, 0.05673, 0.099119, 0.19793, 0.44681", \
            "0.03554, 0.056685, 0.09904, 0.19831, 0.44658", \
            "0.03569, 0.056791, 0.098853, 0.19798, 0.4469", \
            "0.035539, 0.056675, 0.098756, 0.19829, 0.44662", \
            "0.03562, 0.056791, 0.099104, 0.19768, 0.44657" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "5.6106, 5.6555, 5.7071, 5.772, 5.7429", \
            "5.5194, 5.562, 5.6126, 5.6767, 5.6552", \
            "5.4174, 5.4569, 5.5073, 5.5708, 5.5578", \
            "5.3021, 5.3397, 5.3874, 5.4474, 5.4486", \
            "5.2103, 5.2469, 5.2904, 5.3465, 5.3692" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "8.0685, 8.115, 8.1535, 8.1768, 8.1904", \
            "7.82, 7.8671, 7.9068, 7.925, 7.9437", \
            "7.5785, 7.6251, 7.664, 7.6854, 7.702", \
            "7.3993, 7.4453, 7.4871, 7.5059, 7.5265", \
            "7.3609, 7.4077, 7.4488, 7.4749, 7.4978" \
          );
        }
      }
    }
    pin (QDN) {
      direction : output;
      function : "IQDN";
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
            "0.19634, 0.20992, 0.23539, 0.29267, 0.4371", \
            "0.20866, 0.22222, 0.24764, 0.30497, 0.44967", \
            "0.22875, 0.24224, 0.26769, 0.32504, 0.46951", \
            "0.26092, 0.27451, 0.29993, 0.35723, 0.50201", \
            "0.30373, 0.31727, 0.34272, 0.40006, 0.5448" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.048864, 0.065222, 0.098819, 0.17894, 0.38438", \
            "0.048788, 0.065274, 0.098791, 0.17907, 0.38452", \
            "0.04879, 0.064874, 0.098902, 0.17918, 0.38454", \
            "0.048814, 0.065292, 0.098957, 0.17915, 0.38453", \
            "0.048935, 0.065036, 0.098749, 0.17922, 0.38451" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.25163, 0.26691, 0.29344, 0.34784, 0.47754", \
            "0.26296, 0.27829, 0.30472, 0.35912, 0.48891", \
            "0.28287, 0.2982, 0.32466, 0.37913, 0.50887", \
            "0.31755, 0.33291, 0.35939, 0.41392, 0.54362", \
            "0.37056, 0.38584, 0.41234, 0.46694, 0.59666" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.061885, 0.074046, 0.099991, 0.16277, 0.33222", \
            "0.061595, 0.073975, 0.099993, 0.16275, 0.33213", \
            "0.061629, 0.073967, 0.099999, 0.16274, 0.33201", \
            "0.061703, 0.073978, 0.10019, 0.1628, 0.33213", \
            "0.061761, 0.074201, 0.10027, 0.16272, 0.3319" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "8.0685, 8.115, 8.1535, 8.1768, 8.1904", \
            "7.82, 7.8671, 7.9068, 7.925, 7.9437", \
            "7.5785, 7.6251, 7.664, 7.6854, 7.702", \
            "7.3993, 7.4453, 7.4871, 7.5059, 7.5265", \
            "7.3609, 7.4077, 7.4488, 7.4749, 7.4978" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "5.6106, 5.6555, 5.7071, 5.772, 5.7429", \
            "5.5194, 5.562, 5.6126, 5.6767, 5.6552", \
            "5.4174, 5.4569, 5.5073, 5.5708, 5.5578", \
            "5.3021, 5.3397, 5.3874, 5.4474, 5.4486", \
            "5.2103, 5.2469, 5.2904, 5.3465, 5.3692" \
          );
        }
      }
    }
  }
  cell (rodivo_tap_1) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (rodivo_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
