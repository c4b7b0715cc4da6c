library (zocal_ff) {
  comment : "written by python -m zocal.characterise.liberty from the ngspice runs of python -m zocal.characterise on the netlists of signoff extract";
  delay_model : table_lookup;
  library_features (report_delay_calculation);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  nom_process : 1;
  nom_voltage : 3.465;
  nom_temperature : -40;
  operating_conditions (ff) {
    process : 1;
    voltage : 3.465;
    temperature : -40;
  }
  default_operating_conditions : ff;
  voltage_map (VCC, 3.465);
  voltage_map (VEE, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 40;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40");
    index_2 ("2, 5, 10, 20, 40");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40");
    index_2 ("2, 5, 10, 20, 40");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 20");
    index_2 ("5, 20");
  }
  cell (zc_latch_x1) {
    area : 1337.2128;
    cell_leakage_power : 3749.49;
    leakage_power () {
      when : "!CK & !D";
      value : 3750.6;
    }
    leakage_power () {
      when : "!CK & D";
      value : 3750.88;
    }
    leakage_power () {
      when : "CK & !D";
      value : 3748.25;
    }
    leakage_power () {
      when : "CK & D";
      value : 3748.25;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 7.962;
      max_transition : 40;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "1.43, 2.954", \
            "-0.4445, 1.02"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "1.43, 2.954", \
            "-0.5031, 1.02"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.9719, -2.495", \
            "0.9031, -0.5617"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.9719, -2.495", \
            "0.9617, -0.5617"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 8.474;
      max_transition : 40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 18.45;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 17.85;
      max_transition : 40;
    }
    pin (VBIAS) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQ";
      max_capacitance : 40;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "4.631, 5.211, 6.099, 7.86, 11.6", \
            "4.662, 5.235, 6.158, 8.017, 11.71", \
            "4.707, 5.247, 6.146, 7.967, 11.69", \
            "4.119, 4.794, 5.871, 7.897, 11.7"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.674, 10.5, 11.98, 15.34, 22.59", \
            "10.5, 11.11, 12.37, 15.55, 22.7", \
            "10.87, 11.68, 13.1, 16.23, 22.96", \
            "12.28, 13.05, 14.48, 17.54, 24.2"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.27, 5.724, 6.693, 9.01, 13.04", \
            "5.871, 6.365, 7.179, 8.784, 12.59", \
            "6.225, 6.786, 7.7, 9.457, 12.89", \
            "5.733, 6.47, 7.608, 9.671, 13.41"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.983, 7.335, 9.552, 13.81, 22.02", \
            "4.453, 5.397, 8.056, 12.7, 21.04", \
            "5.937, 6.809, 8.318, 11.36, 19.63", \
            "7.959, 8.866, 10.38, 13.45, 19.84"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-28.97, -65.12, -125.3, -245.5, -485.8", \
            "-28.94, -65.04, -125.2, -245.4, -485.7", \
            "-28.74, -64.85, -125, -245.2, -485.6", \
            "-28.96, -65.02, -125.1, -245.3, -485.6"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-27.11, -63.24, -123.4, -243.6, -483.9", \
            "-27.07, -63.16, -123.3, -243.5, -483.8", \
            "-26.87, -62.98, -123.1, -243.3, -483.7", \
            "-27.07, -63.13, -123.2, -243.4, -483.7"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "4.672, 5.106, 5.886, 7.583, 11.28", \
            "4.86, 5.359, 6.225, 8.055, 11.65", \
            "5.467, 5.989, 6.847, 8.592, 12.2", \
            "6.386, 7.003, 7.99, 9.861, 13.43"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.524, 9.432, 11.12, 14.73, 22.2", \
            "9.032, 9.909, 11.52, 15, 22.4", \
            "10.21, 11.15, 12.77, 16.06, 22.9", \
            "13.88, 14.55, 15.78, 18.55, 24.93"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.622, 4.052, 4.788, 6.882, 10.96", \
            "4.365, 4.858, 5.67, 7.277, 10.86", \
            "5.247, 5.778, 6.649, 8.35, 11.75", \
            "6.27, 6.894, 7.894, 9.782, 13.33"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "6.209, 7.538, 9.676, 13.8, 21.91", \
            "5.815, 6.555, 8.95, 13.29, 21.35", \
            "8.172, 8.861, 10.17, 13, 20.9", \
            "12.78, 13.35, 14.37, 16.76, 22.43"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-24.21, -60.32, -120.5, -240.7, -480.9", \
            "-24.45, -60.5, -120.6, -240.7, -480.9", \
            "-24.72, -60.73, -120.8, -240.8, -481", \
            "-24.81, -60.82, -120.8, -240.9, -481"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-22.77, -58.88, -119, -239.2, -479.5", \
            "-23.04, -59.08, -119.1, -239.3, -479.5", \
            "-23.36, -59.36, -119.4, -239.4, -479.6", \
            "-23.46, -59.47, -119.5, -239.5, -479.6"\
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQN";
      max_capacitance : 40;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "5.331, 5.765, 6.546, 8.269, 12", \
            "5.286, 5.782, 6.649, 8.453, 12.1", \
            "5.185, 5.689, 6.568, 8.373, 12.08", \
            "4.527, 5.187, 6.248, 8.252, 12.04"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.15, 11.01, 12.54, 15.9, 23.14", \
            "10.83, 11.48, 12.87, 16.1, 23.27", \
            "11.3, 12.12, 13.59, 16.71, 23.49", \
            "12.41, 13.27, 14.73, 17.89, 24.66"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.32, 5.79, 6.755, 9.032, 13.04", \
            "5.925, 6.418, 7.219, 8.804, 12.6", \
            "6.294, 6.843, 7.743, 9.486, 12.9", \
            "5.801, 6.53, 7.66, 9.711, 13.44"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "6.173, 7.515, 9.735, 13.99, 22.22", \
            "4.687, 5.683, 8.3, 12.88, 21.22", \
            "6.088, 6.973, 8.476, 11.52, 19.78", \
            "8.13, 9.041, 10.56, 13.64, 20.03"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-27.11, -63.24, -123.4, -243.6, -483.9", \
            "-27.07, -63.16, -123.3, -243.5, -483.8", \
            "-26.87, -62.98, -123.1, -243.3, -483.7", \
            "-27.07, -63.13, -123.2, -243.4, -483.7"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-28.97, -65.12, -125.3, -245.5, -485.8", \
            "-28.94, -65.04, -125.2, -245.4, -485.7", \
            "-28.74, -64.85, -125, -245.2, -485.6", \
            "-28.96, -65.02, -125.1, -245.3, -485.6"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "4.837, 5.259, 6.037, 7.738, 11.44", \
            "5.079, 5.574, 6.416, 8.195, 11.78", \
            "5.699, 6.216, 7.063, 8.776, 12.36", \
            "6.635, 7.242, 8.214, 10.06, 13.61"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.967, 9.934, 11.66, 15.28, 22.79", \
            "9.306, 10.25, 11.93, 15.49, 22.91", \
            "10.5, 11.45, 13.09, 16.39, 23.35", \
            "14.11, 14.8, 16.08, 18.9, 25.28"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.724, 4.129, 4.858, 6.957, 11.01", \
            "4.523, 4.987, 5.778, 7.355, 10.91", \
            "5.445, 5.961, 6.801, 8.472, 11.82", \
            "6.505, 7.115, 8.094, 9.95, 13.46"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "6.535, 7.846, 9.951, 14.07, 22.17", \
            "5.971, 6.755, 9.261, 13.54, 21.6", \
            "8.303, 9.026, 10.33, 13.17, 21.13", \
            "12.85, 13.45, 14.51, 16.93, 22.61"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-22.77, -58.88, -119, -239.2, -479.5", \
            "-23.04, -59.08, -119.1, -239.3, -479.5", \
            "-23.36, -59.36, -119.4, -239.4, -479.6", \
            "-23.46, -59.47, -119.5, -239.5, -479.6"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-24.21, -60.32, -120.5, -240.7, -480.9", \
            "-24.45, -60.5, -120.6, -240.7, -480.9", \
            "-24.72, -60.73, -120.8, -240.8, -481", \
            "-24.81, -60.82, -120.8, -240.9, -481"\
          );
        }
      }
    }
  }
  cell (zc_buf_x1) {
    area : 1816.2144;
    cell_leakage_power : 9576.92;
    leakage_power () {
      when : "!A";
      value : 9576.92;
    }
    leakage_power () {
      when : "A";
      value : 9576.92;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 21.21;
      max_transition : 40;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 20.87;
      max_transition : 40;
    }
    pin (VBIAS) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "A";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "3, 3.16, 3.425, 3.918, 4.797", \
            "3.745, 3.927, 4.212, 4.682, 5.483", \
            "4.322, 4.492, 4.773, 5.292, 6.189", \
            "4.922, 5.08, 5.338, 5.835, 6.767"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "5.754, 5.696, 5.636, 5.619, 5.978", \
            "6.287, 6.363, 6.487, 6.678, 7.019", \
            "7.377, 7.321, 7.304, 7.359, 7.792", \
            "11.89, 11.84, 11.79, 11.74, 11.8"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.686, 5.001, 5.605, 7.119, 10.44", \
            "5.247, 5.561, 6.128, 7.513, 10.68", \
            "5.549, 5.851, 6.413, 7.672, 10.66", \
            "5.35, 5.619, 6.1, 7.204, 9.779"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "1.903, 2.343, 3.234, 5.452, 9.912", \
            "2.319, 2.629, 3.368, 5.288, 9.801", \
            "3.378, 3.531, 4.013, 5.504, 9.589", \
            "7.334, 7.246, 7.175, 7.6, 10.15"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-29.74, -65.92, -126.1, -246.2, -485.9", \
            "-29.73, -65.7, -125.6, -245.5, -485.2", \
            "-30.02, -66.1, -126.2, -246, -485.4", \
            "-30.07, -66.18, -126.3, -246.5, -486.5"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-20.81, -56.97, -117.1, -237.2, -476.8", \
            "-20.44, -56.47, -116.5, -236.4, -476.1", \
            "-20.8, -56.88, -117, -236.9, -476.3", \
            "-20.84, -56.94, -117.1, -237.3, -477.3"\
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "!A";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "3.181, 3.342, 3.592, 4.071, 4.924", \
            "3.978, 4.147, 4.396, 4.831, 5.6", \
            "4.52, 4.688, 4.959, 5.455, 6.318", \
            "5.022, 5.185, 5.449, 5.949, 6.876"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "5.619, 5.597, 5.585, 5.645, 6.047", \
            "6.358, 6.463, 6.567, 6.724, 7.073", \
            "7.094, 7.126, 7.183, 7.308, 7.827", \
            "11.65, 11.61, 11.57, 11.54, 11.69"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.112, 5.475, 6.177, 7.766, 11.1", \
            "5.664, 6.006, 6.655, 8.099, 11.35", \
            "5.95, 6.288, 6.882, 8.234, 11.3", \
            "5.657, 5.956, 6.496, 7.658, 10.34"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "2.557, 3.125, 4.194, 6.444, 10.9", \
            "2.772, 3.249, 4.136, 6.259, 10.8", \
            "3.577, 3.907, 4.554, 6.332, 10.53", \
            "7.101, 7.054, 7.181, 7.929, 10.91"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-20.81, -56.97, -117.1, -237.2, -476.8", \
            "-20.44, -56.47, -116.5, -236.4, -476.1", \
            "-20.8, -56.88, -117, -236.9, -476.3", \
            "-20.84, -56.94, -117.1, -237.3, -477.3"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-29.74, -65.92, -126.1, -246.2, -485.9", \
            "-29.73, -65.7, -125.6, -245.5, -485.2", \
            "-30.02, -66.1, -126.2, -246, -485.4", \
            "-30.07, -66.18, -126.3, -246.5, -486.5"\
          );
        }
      }
    }
  }
  cell (zc_dff_x1) {
    area : 2574.6336;
    cell_leakage_power : 7501.11;
    leakage_power () {
      when : "!CK & !D";
      value : 7499.65;
    }
    leakage_power () {
      when : "!CK & D";
      value : 7499.64;
    }
    leakage_power () {
      when : "CK & !D";
      value : 7502.57;
    }
    leakage_power () {
      when : "CK & D";
      value : 7502.57;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 7.921;
      max_transition : 40;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "3.013, 4.126", \
            "0.7273, 2.075"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.13, 4.126", \
            "0.7859, 2.075"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-2.554, -3.667", \
            "-0.2687, -1.616"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-2.671, -3.667", \
            "-0.3273, -1.616"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 8.524;
      max_transition : 40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 36.26;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 34.85;
      max_transition : 40;
    }
    pin (VBIAS) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQ";
      max_capacitance : 40;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "5.74, 6.137, 6.904, 8.571, 12.24", \
            "5.967, 6.488, 7.369, 9.143, 12.63", \
            "6.293, 6.804, 7.689, 9.484, 13.15", \
            "6.49, 7.127, 8.162, 10.15, 13.93"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.76, 11.46, 12.81, 15.98, 23.08", \
            "11.04, 11.66, 12.96, 16.12, 23.23", \
            "11.68, 12.47, 13.87, 16.78, 23.46", \
            "12.69, 13.49, 14.91, 18, 24.71"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.818, 6.322, 7.197, 9.178, 13.16", \
            "6.552, 6.984, 7.717, 9.177, 12.89", \
            "7.282, 7.789, 8.636, 10.29, 13.61", \
            "7.564, 8.268, 9.363, 11.38, 15.06"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.438, 6.879, 9.148, 13.49, 21.82", \
            "4.186, 5.167, 7.589, 12.46, 21", \
            "5.608, 6.458, 7.93, 10.99, 19.75", \
            "7.776, 8.685, 10.2, 13.3, 19.78"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-19.73, -55.89, -116.1, -236.4, -476.7", \
            "-19.97, -56.05, -116.2, -236.4, -476.7", \
            "-20.47, -56.56, -116.7, -236.9, -477.1", \
            "-20.74, -56.82, -116.9, -237.1, -477.4"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-20.01, -56.17, -116.4, -236.7, -477", \
            "-20.26, -56.35, -116.5, -236.7, -477", \
            "-20.77, -56.85, -117, -237.2, -477.5", \
            "-21.04, -57.12, -117.2, -237.4, -477.7"\
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQN";
      max_capacitance : 40;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "5.38, 5.868, 6.683, 8.382, 12.05", \
            "5.547, 6.143, 7.089, 8.927, 12.45", \
            "6.003, 6.547, 7.453, 9.274, 12.96", \
            "6.291, 6.934, 7.977, 9.973, 13.77"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.53, 11.24, 12.6, 15.82, 22.93", \
            "10.99, 11.53, 12.85, 15.98, 23.07", \
            "11.6, 12.39, 13.77, 16.7, 23.3", \
            "12.75, 13.54, 14.95, 17.97, 24.6"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.926, 6.41, 7.289, 9.248, 13.24", \
            "6.637, 7.062, 7.796, 9.253, 12.96", \
            "7.371, 7.876, 8.717, 10.37, 13.68", \
            "7.671, 8.37, 9.463, 11.47, 15.14"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.441, 6.885, 9.193, 13.57, 21.91", \
            "4.158, 5.139, 7.611, 12.55, 21.12", \
            "5.618, 6.466, 7.945, 11.02, 19.89", \
            "7.826, 8.727, 10.24, 13.34, 19.85"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-20.01, -56.17, -116.4, -236.7, -477", \
            "-20.26, -56.35, -116.5, -236.7, -477", \
            "-20.77, -56.85, -117, -237.2, -477.5", \
            "-21.04, -57.12, -117.2, -237.4, -477.7"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-19.73, -55.89, -116.1, -236.4, -476.7", \
            "-19.97, -56.05, -116.2, -236.4, -476.7", \
            "-20.47, -56.56, -116.7, -236.9, -477.1", \
            "-20.74, -56.82, -116.9, -237.1, -477.4"\
          );
        }
      }
    }
  }
  cell (zc_div2_x1) {
    area : 3891.8880;
    cell_leakage_power : 13327.9;
    leakage_power () {
      when : "!CK & !TAP_IN";
      value : 13327.1;
    }
    leakage_power () {
      when : "CK & !TAP_IN";
      value : 13328.7;
    }
    leakage_power () {
      when : "CK & TAP_IN";
      value : 13328.6;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 29.07;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 27.82;
      max_transition : 40;
    }
    pin (TAP_IN) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 13.65;
      max_transition : 40;
    }
    pin (TAP_IN_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 12.54;
      max_transition : 40;
    }
    pin (VBIAS) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQ";
      max_capacitance : 40;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "7.967, 8.11, 8.338, 8.79, 9.708", \
            "8.803, 8.924, 9.124, 9.559, 10.47", \
            "9.266, 9.407, 9.635, 10.11, 11.06", \
            "10.21, 10.37, 10.63, 11.11, 12.03"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.49, 14.47, 14.48, 14.53, 14.69", \
            "14.39, 14.42, 14.48, 14.66, 15.03", \
            "15.69, 15.69, 15.71, 15.8, 16.02", \
            "16.77, 16.77, 16.79, 16.85, 17.04"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8.564, 8.861, 9.436, 10.76, 13.86", \
            "8.823, 9.105, 9.64, 10.9, 14.01", \
            "9.827, 10.08, 10.53, 11.59, 14.19", \
            "10.62, 10.83, 11.19, 12.04, 14.1"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.44, 10.35, 10.24, 10.28, 12.16", \
            "9.08, 9, 8.908, 9.26, 11.84", \
            "8.471, 8.461, 8.501, 8.913, 11.33", \
            "11.49, 11.48, 11.49, 11.67, 12.96"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-27.05, -63.25, -123.5, -243.9, -484", \
            "-26.92, -62.96, -123, -243.2, -483.2", \
            "-27.47, -63.54, -123.6, -243.7, -483.5", \
            "-27.63, -63.7, -123.8, -244, -484"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-22.95, -59.14, -119.4, -239.7, -479.8", \
            "-22.83, -58.87, -118.9, -239, -479", \
            "-23.38, -59.44, -119.5, -239.6, -479.4", \
            "-23.57, -59.64, -119.7, -239.9, -480"\
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQN";
      max_capacitance : 40;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "8.078, 8.236, 8.472, 8.921, 9.805", \
            "8.818, 8.959, 9.175, 9.608, 10.49", \
            "9.048, 9.204, 9.453, 9.934, 10.88", \
            "9.808, 9.969, 10.23, 10.73, 11.66"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.11, 14.1, 14.1, 14.19, 14.38", \
            "14.08, 14.09, 14.15, 14.34, 14.71", \
            "15.22, 15.21, 15.23, 15.31, 15.53", \
            "15.89, 15.89, 15.92, 16.01, 16.25"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.18, 10.42, 10.92, 12.13, 15.1", \
            "10.06, 10.36, 10.89, 12.23, 15.38", \
            "11.11, 11.36, 11.82, 12.96, 15.77", \
            "11.93, 12.14, 12.54, 13.47, 15.81"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.64, 10.57, 10.47, 10.46, 12.17", \
            "9.708, 9.634, 9.515, 9.658, 11.89", \
            "8.235, 8.202, 8.201, 8.608, 11.26", \
            "10.77, 10.75, 10.72, 10.86, 12.3"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-22.95, -59.14, -119.4, -239.7, -479.8", \
            "-22.83, -58.87, -118.9, -239, -479", \
            "-23.38, -59.44, -119.5, -239.6, -479.4", \
            "-23.57, -59.64, -119.7, -239.9, -480"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-27.05, -63.25, -123.5, -243.9, -484", \
            "-26.92, -62.96, -123, -243.2, -483.2", \
            "-27.47, -63.54, -123.6, -243.7, -483.5", \
            "-27.63, -63.7, -123.8, -244, -484"\
          );
        }
      }
    }
  }
}
