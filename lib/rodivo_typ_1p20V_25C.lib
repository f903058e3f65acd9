library (rodivo_typ_1p20V_25C) {
  comment : "written by rodivo.characterize from ngspice runs on the netlists that signoff extract writes; inputs are straight rail-to-rail ramps lasting the slew divided by 0.6";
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
  cell (rodivo_inv_1) {
    area : 7.2576;
    cell_leakage_power : 45.757;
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
      value : 37.481;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !Y";
      value : 54.033;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.2394;
      rise_capacitance : 3.2371;
      fall_capacitance : 3.2417;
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
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.014475, 0.018988, 0.027698, 0.047366, 0.097531", \
            "0.022468, 0.027242, 0.0358, 0.055558, 0.10584", \
            "0.032272, 0.040445, 0.05237, 0.072579, 0.12269", \
            "0.043705, 0.05639, 0.074849, 0.10501, 0.15729", \
            "0.056146, 0.074105, 0.10166, 0.14669, 0.22007" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.010074, 0.016209, 0.028196, 0.056585, 0.12949", \
            "0.013221, 0.017833, 0.028687, 0.057007, 0.13026", \
            "0.022876, 0.027842, 0.035877, 0.059293, 0.13045", \
            "0.036696, 0.044105, 0.055916, 0.075014, 0.13485", \
            "0.055772, 0.067663, 0.084649, 0.11272, 0.16336" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.013098, 0.0167, 0.023566, 0.039216, 0.078897", \
            "0.021121, 0.025359, 0.032163, 0.047705, 0.087791", \
            "0.031277, 0.038381, 0.048794, 0.065676, 0.10566", \
            "0.044155, 0.055096, 0.071414, 0.097725, 0.14136", \
            "0.059198, 0.075526, 0.10007, 0.13969, 0.20417" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.0074427, 0.011994, 0.021134, 0.042149, 0.096527", \
            "0.010853, 0.013753, 0.021474, 0.042052, 0.09642", \
            "0.019446, 0.023357, 0.029324, 0.044963, 0.096802", \
            "0.032362, 0.038871, 0.048004, 0.062964, 0.10254", \
            "0.051186, 0.061167, 0.074962, 0.097563, 0.13452" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "3.9971, 4.0914, 4.165, 4.2171, 4.1643", \
            "3.8792, 3.9269, 4.0042, 4.0919, 4.1242", \
            "3.9138, 3.9341, 3.9211, 3.9453, 4.0031", \
            "4.1093, 4.0681, 4.0593, 3.9553, 3.8491", \
            "4.609, 4.4983, 4.3678, 4.3008, 3.9325" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "-0.50484, -0.40312, -0.31933, -0.24747, -0.21034", \
            "-0.66552, -0.58251, -0.47243, -0.35494, -0.26687", \
            "-0.67079, -0.64061, -0.57979, -0.46329, -0.33892", \
            "-0.4894, -0.52337, -0.52835, -0.49388, -0.39276", \
            "-0.0034281, -0.092171, -0.2049, -0.30527, -0.3458" \
          );
        }
      }
    }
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
          values ("0.10244, 0.13482, 0.506");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.062854, 0.12267, 0.506");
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
            "-0.00039063, 0.021609, 0.056451", \
            "-0.022391, -0.0033906, 0.031451", \
            "-0.049907, -0.033907, -0.011066" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.050391, 0.069641, 0.11634", \
            "0.072391, 0.091641, 0.13234", \
            "0.12305, 0.1363, 0.174" \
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
            "0.044531, 0.028031, 0.016509", \
            "0.074781, 0.058281, 0.052759", \
            "0.14731, 0.13381, 0.12828" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.041406, -0.060656, -0.10245", \
            "-0.063406, -0.082656, -0.11845", \
            "-0.11107, -0.12432, -0.16011" \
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
  cell (rodivo_tspc_div23_1) {
    area : 82.253;
    cell_leakage_power : 7.3771e+06;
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
      value : 540.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & Q & !QN & !QD & QDN";
      value : 23633;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !Q & QN & !QD & QDN";
      value : 25707;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & Q & !QN & !QD & QDN";
      value : 1.4092e+05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & Q & !QN & !QD & QDN";
      value : 17062;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !Q & QN & QD & !QDN";
      value : 3.3019e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & Q & !QN & !QD & QDN";
      value : 1.4084e+05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & !Q & QN & QD & !QDN";
      value : 54903;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !Q & QN & QD & !QDN";
      value : 1.7665e+06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !Q & QN & QD & !QDN";
      value : 1.8305e+05;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !Q & QN & !QD & QDN";
      value : 5.3153e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !Q & QN & !QD & QDN";
      value : 1303.4;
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
      capacitance : 19.146;
      rise_capacitance : 19.14;
      fall_capacitance : 19.152;
      internal_power () {
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("23.442, 22.585, 22.563");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.057456, 0.12267, 0.506");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("0.055656, 0.12267, 0.506");
        }
      }
    }
    pin (MC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.3769;
      rise_capacitance : 3.3697;
      fall_capacitance : 3.3841;
      internal_power () {
        rise_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("-1.7537, -1.8664, -1.8499");
        }
        fall_power (input_energy_template) {
          index_1 ("0.01, 0.07, 0.3");
          values ("4.6817, 4.6529, 4.6388");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.00039063, 0.027109, 0.099857", \
            "-0.027891, -0.0033906, 0.063357", \
            "-0.071693, -0.053193, -0.010445" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "0.050391, 0.072391, 0.11089", \
            "0.069641, 0.091641, 0.13014", \
            "0.1049, 0.1239, 0.16841" \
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
            "0.0074219, -0.017328, -0.083026", \
            "0.034922, 0.013172, -0.046526", \
            "0.078724, 0.059974, 0.024276" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.07, 0.3");
          index_2 ("0.01, 0.07, 0.3");
          values ( \
            "-0.039453, -0.061453, -0.090801", \
            "-0.058703, -0.080703, -0.11605", \
            "-0.084164, -0.10316, -0.14451" \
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
            "0.12795, 0.1402, 0.16336, 0.21492, 0.34466", \
            "0.13835, 0.15062, 0.17378, 0.22526, 0.35495", \
            "0.15529, 0.16757, 0.19071, 0.2422, 0.37183", \
            "0.18055, 0.19283, 0.21598, 0.26748, 0.39707", \
            "0.21192, 0.22413, 0.24713, 0.29825, 0.42779" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.01634, 0.021935, 0.033495, 0.060833, 0.1316", \
            "0.016248, 0.021908, 0.033544, 0.060831, 0.13163", \
            "0.01632, 0.021984, 0.033551, 0.060795, 0.13161", \
            "0.016305, 0.02195, 0.033546, 0.060785, 0.13157", \
            "0.016253, 0.021844, 0.033375, 0.060696, 0.13159" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.13386, 0.14808, 0.17419, 0.23032, 0.36929", \
            "0.14844, 0.16297, 0.18943, 0.24611, 0.38563", \
            "0.16745, 0.18213, 0.20885, 0.26593, 0.40598", \
            "0.19488, 0.20958, 0.23628, 0.29335, 0.43348", \
            "0.22904, 0.24432, 0.27169, 0.32969, 0.4698" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.017562, 0.022425, 0.032344, 0.056745, 0.12129", \
            "0.017903, 0.022783, 0.032681, 0.056898, 0.12129", \
            "0.018169, 0.022972, 0.032843, 0.057145, 0.12137", \
            "0.018216, 0.02302, 0.03286, 0.057102, 0.12146", \
            "0.019056, 0.023639, 0.033208, 0.057041, 0.12144" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "12.617, 12.676, 12.742, 12.817, 12.907", \
            "12.01, 12.07, 12.137, 12.199, 12.291", \
            "11.513, 11.572, 11.641, 11.703, 11.791", \
            "11.347, 11.409, 11.482, 11.543, 11.63", \
            "11.58, 11.644, 11.704, 11.783, 11.89" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "6.9362, 6.9932, 7.0562, 7.1314, 7.1803", \
            "6.7785, 6.8356, 6.8972, 6.9713, 7.027", \
            "6.6094, 6.6628, 6.7247, 6.7952, 6.8558", \
            "6.466, 6.5176, 6.5758, 6.6428, 6.705", \
            "6.4727, 6.5189, 6.5729, 6.6356, 6.698" \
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
            "0.10539, 0.11292, 0.12584, 0.15135, 0.20897", \
            "0.11944, 0.12728, 0.14066, 0.16681, 0.22504", \
            "0.13807, 0.14603, 0.15972, 0.18633, 0.24511", \
            "0.16547, 0.17348, 0.18714, 0.21372, 0.27259", \
            "0.19847, 0.20712, 0.22165, 0.24948, 0.30906" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.047613, 0.04978, 0.0597, 0.086749, 0.16194", \
            "0.050475, 0.052157, 0.061991, 0.088409, 0.16328", \
            "0.052259, 0.053811, 0.063553, 0.089861, 0.16438", \
            "0.052611, 0.054202, 0.063821, 0.08994, 0.16424", \
            "0.058693, 0.059416, 0.068239, 0.09325, 0.16534" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.10331, 0.10879, 0.11872, 0.13963, 0.19025", \
            "0.11372, 0.11921, 0.12914, 0.15001, 0.20056", \
            "0.13064, 0.13615, 0.14608, 0.16697, 0.21746", \
            "0.15587, 0.16141, 0.17134, 0.19225, 0.24274", \
            "0.18732, 0.1928, 0.2027, 0.22341, 0.2734" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.028805, 0.033278, 0.043313, 0.067932, 0.13331", \
            "0.028891, 0.033329, 0.043331, 0.067899, 0.13349", \
            "0.02893, 0.033347, 0.043405, 0.067826, 0.13343", \
            "0.029089, 0.033433, 0.043419, 0.067886, 0.13336", \
            "0.029033, 0.033239, 0.043057, 0.066949, 0.13275" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "6.9362, 6.9932, 7.0562, 7.1314, 7.1803", \
            "6.7785, 6.8356, 6.8972, 6.9713, 7.027", \
            "6.6094, 6.6628, 6.7247, 6.7952, 6.8558", \
            "6.466, 6.5176, 6.5758, 6.6428, 6.705", \
            "6.4727, 6.5189, 6.5729, 6.6356, 6.698" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "12.617, 12.676, 12.742, 12.817, 12.907", \
            "12.01, 12.07, 12.137, 12.199, 12.291", \
            "11.513, 11.572, 11.641, 11.703, 11.791", \
            "11.347, 11.409, 11.482, 11.543, 11.63", \
            "11.58, 11.644, 11.704, 11.783, 11.89" \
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
            "0.1895, 0.2117, 0.25239, 0.34274, 0.56959", \
            "0.19971, 0.22184, 0.26256, 0.35294, 0.57985", \
            "0.21696, 0.2391, 0.27984, 0.37029, 0.59717", \
            "0.24473, 0.26683, 0.30757, 0.39801, 0.62493", \
            "0.28034, 0.30248, 0.3432, 0.43351, 0.66043" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.021444, 0.032615, 0.05533, 0.10984, 0.25083", \
            "0.021529, 0.032627, 0.055435, 0.10979, 0.25086", \
            "0.021343, 0.032643, 0.055462, 0.1098, 0.2509", \
            "0.021425, 0.03266, 0.055416, 0.10982, 0.25094", \
            "0.021336, 0.032658, 0.055447, 0.10983, 0.2509" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.15696, 0.18092, 0.22707, 0.33261, 0.60218", \
            "0.16751, 0.19144, 0.23758, 0.34324, 0.61278", \
            "0.18395, 0.20791, 0.25404, 0.35962, 0.62927", \
            "0.20712, 0.23109, 0.27722, 0.38277, 0.65244", \
            "0.23309, 0.25692, 0.30311, 0.40926, 0.67858" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.021586, 0.034261, 0.059885, 0.11974, 0.27328", \
            "0.021604, 0.034355, 0.059852, 0.11992, 0.27286", \
            "0.021629, 0.034461, 0.059993, 0.11977, 0.27317", \
            "0.021587, 0.034232, 0.059882, 0.11972, 0.2735", \
            "0.021616, 0.03417, 0.059746, 0.11947, 0.27276" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "6.9362, 6.9932, 7.0562, 7.1314, 7.1803", \
            "6.7785, 6.8356, 6.8972, 6.9713, 7.027", \
            "6.6094, 6.6628, 6.7247, 6.7952, 6.8558", \
            "6.466, 6.5176, 6.5758, 6.6428, 6.705", \
            "6.4727, 6.5189, 6.5729, 6.6356, 6.698" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "10.015, 10.073, 10.128, 10.172, 10.2", \
            "9.6458, 9.7069, 9.7624, 9.8008, 9.8311", \
            "9.3636, 9.4245, 9.4802, 9.5167, 9.5442", \
            "9.2791, 9.3403, 9.3985, 9.4372, 9.4647", \
            "9.3697, 9.4341, 9.4841, 9.5265, 9.5603" \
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
            "0.12357, 0.13227, 0.14855, 0.18508, 0.27727", \
            "0.13412, 0.14279, 0.15906, 0.19553, 0.28792", \
            "0.15056, 0.15925, 0.17554, 0.21208, 0.30455", \
            "0.17373, 0.18242, 0.19871, 0.23527, 0.32766", \
            "0.19962, 0.20832, 0.22466, 0.26116, 0.35372" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.032025, 0.042354, 0.063876, 0.11507, 0.24912", \
            "0.032063, 0.042437, 0.063763, 0.11556, 0.2494", \
            "0.032095, 0.042391, 0.064009, 0.11521, 0.24849", \
            "0.032046, 0.042262, 0.063952, 0.1151, 0.2479", \
            "0.032165, 0.042557, 0.063915, 0.11545, 0.24847" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.15777, 0.16718, 0.18336, 0.21615, 0.29317", \
            "0.16789, 0.17734, 0.19351, 0.22632, 0.30338", \
            "0.18517, 0.19463, 0.2108, 0.24361, 0.32067", \
            "0.21291, 0.22234, 0.23851, 0.27135, 0.34845", \
            "0.24859, 0.25796, 0.27414, 0.30684, 0.38393" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "0.038914, 0.046074, 0.061415, 0.098535, 0.1985", \
            "0.038891, 0.046033, 0.061453, 0.098431, 0.1983", \
            "0.0389, 0.046084, 0.06149, 0.098483, 0.19838", \
            "0.038964, 0.046139, 0.061533, 0.098503, 0.19841", \
            "0.03883, 0.045944, 0.061377, 0.098519, 0.19855" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "10.015, 10.073, 10.128, 10.172, 10.2", \
            "9.6458, 9.7069, 9.7624, 9.8008, 9.8311", \
            "9.3636, 9.4245, 9.4802, 9.5167, 9.5442", \
            "9.2791, 9.3403, 9.3985, 9.4372, 9.4647", \
            "9.3697, 9.4341, 9.4841, 9.5265, 9.5603" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.5, 2, 5, 12, 30");
          values ( \
            "6.9362, 6.9932, 7.0562, 7.1314, 7.1803", \
            "6.7785, 6.8356, 6.8972, 6.9713, 7.027", \
            "6.6094, 6.6628, 6.7247, 6.7952, 6.8558", \
            "6.466, 6.5176, 6.5758, 6.6428, 6.705", \
            "6.4727, 6.5189, 6.5729, 6.6356, 6.698" \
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
