library (zocal_ss) {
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
  nom_voltage : 3.135;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1;
    voltage : 3.135;
    temperature : 125;
  }
  default_operating_conditions : ss;
  voltage_map (VCC, 3.135);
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
    cell_leakage_power : 2875.23;
    leakage_power () {
      when : "!CK & !D";
      value : 2882.35;
    }
    leakage_power () {
      when : "!CK & D";
      value : 2882.7;
    }
    leakage_power () {
      when : "CK & !D";
      value : 2867.94;
    }
    leakage_power () {
      when : "CK & D";
      value : 2867.94;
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
      capacitance : 9.719;
      max_transition : 40;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "1.958, 3.071", \
            "-0.7961, 0.493"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "2.016, 3.013", \
            "-0.7961, 0.3172"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-1.499, -2.612", \
            "1.255, -0.03437"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-1.558, -2.554", \
            "1.255, 0.1414"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 10.16;
      max_transition : 40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 20.53;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 20.1;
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
            "7.071, 7.96, 9.186, 11.41, 15.87", \
            "7.134, 8.042, 9.331, 11.6, 15.93", \
            "7.739, 8.411, 9.525, 11.74, 16.18", \
            "7.366, 8.123, 9.363, 11.77, 16.38"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "13.69, 14.62, 16.36, 20.19, 28.51", \
            "15.2, 15.91, 17.35, 20.86, 28.86", \
            "17.47, 18.14, 19.39, 22.3, 29.66", \
            "19.72, 20.58, 22.07, 25.29, 32.41"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "9.531, 10.33, 11.64, 14.2, 18.92", \
            "9.648, 10.24, 11.21, 13.43, 18.39", \
            "10.4, 11.07, 12.14, 14.17, 18.06", \
            "9.877, 10.75, 12.12, 14.65, 19.18"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.131, 10.61, 13.05, 17.85, 27.22", \
            "6.886, 8.883, 11.66, 16.7, 26.38", \
            "7.621, 8.531, 10.1, 14.51, 24.69", \
            "11.35, 12.32, 13.96, 17.26, 24.12"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-27.8, -57.34, -106.5, -204.9, -401.5", \
            "-27.48, -57.03, -106.3, -204.6, -401.3", \
            "-27.32, -56.86, -106.1, -204.5, -401.2", \
            "-27.37, -56.89, -106.1, -204.5, -401.1"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-26.01, -55.55, -104.7, -203.1, -399.7", \
            "-25.7, -55.25, -104.5, -202.8, -399.5", \
            "-25.55, -55.08, -104.3, -202.7, -399.4", \
            "-25.59, -55.1, -104.3, -202.7, -399.3"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "6.759, 7.275, 8.208, 10.23, 14.56", \
            "7.226, 7.836, 8.834, 10.81, 14.94", \
            "7.877, 8.506, 9.538, 11.6, 15.83", \
            "8.875, 9.614, 10.81, 13.07, 17.38"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.62, 12.73, 14.7, 18.85, 27.54", \
            "12.58, 13.59, 15.43, 19.4, 27.87", \
            "15.44, 16.37, 17.84, 21.16, 28.94", \
            "21.3, 22.05, 23.39, 26.37, 33.06"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.24, 5.752, 6.785, 9.343, 14.16", \
            "6.231, 6.794, 7.692, 9.44, 13.98", \
            "7.403, 8.044, 9.075, 11.04, 14.86", \
            "8.605, 9.354, 10.56, 12.85, 17.09"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.218, 10.69, 13.11, 17.91, 27.42", \
            "7.789, 9.791, 12.62, 17.4, 26.71", \
            "11.38, 12.09, 13.4, 17.31, 26.58", \
            "18.89, 19.48, 20.54, 22.97, 28.81"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-19.98, -49.53, -98.75, -197.1, -393.8", \
            "-19.99, -49.51, -98.71, -197.1, -393.7", \
            "-20.22, -49.7, -98.84, -197.1, -393.7", \
            "-20.31, -49.79, -98.93, -197.2, -393.8"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-18.72, -48.27, -97.5, -195.9, -392.5", \
            "-18.75, -48.27, -97.46, -195.8, -392.5", \
            "-19.01, -48.48, -97.62, -195.9, -392.5", \
            "-19.11, -48.59, -97.72, -196, -392.6"\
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
            "8.115, 8.759, 9.805, 11.93, 16.36", \
            "8.208, 8.915, 10.01, 12.14, 16.41", \
            "8.411, 9.034, 10.1, 12.27, 16.67", \
            "7.891, 8.636, 9.859, 12.24, 16.82"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.25, 15.24, 16.99, 20.81, 29.13", \
            "15.53, 16.35, 17.89, 21.44, 29.45", \
            "17.76, 18.47, 19.73, 22.71, 30.18", \
            "19.82, 20.72, 22.27, 25.56, 32.78"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "9.635, 10.43, 11.74, 14.27, 18.97", \
            "9.729, 10.32, 11.29, 13.51, 18.43", \
            "10.49, 11.15, 12.21, 14.23, 18.1", \
            "9.97, 10.83, 12.2, 14.71, 19.23"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.303, 10.8, 13.25, 18.06, 27.45", \
            "7.223, 9.132, 11.87, 16.9, 26.59", \
            "7.818, 8.733, 10.31, 14.78, 24.9", \
            "11.51, 12.49, 14.14, 17.46, 24.34"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-26.01, -55.55, -104.7, -203.1, -399.7", \
            "-25.7, -55.25, -104.5, -202.8, -399.5", \
            "-25.55, -55.08, -104.3, -202.7, -399.4", \
            "-25.59, -55.1, -104.3, -202.7, -399.3"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-27.8, -57.34, -106.5, -204.9, -401.5", \
            "-27.48, -57.03, -106.3, -204.6, -401.3", \
            "-27.32, -56.86, -106.1, -204.5, -401.2", \
            "-27.37, -56.89, -106.1, -204.5, -401.1"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "6.989, 7.491, 8.415, 10.44, 14.76", \
            "7.464, 8.039, 9.01, 10.98, 15.11", \
            "8.131, 8.741, 9.755, 11.79, 15.98", \
            "9.144, 9.875, 11.05, 13.3, 17.57"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.19, 13.36, 15.35, 19.54, 28.25", \
            "13, 14.07, 15.98, 20, 28.51", \
            "15.68, 16.63, 18.17, 21.62, 29.49", \
            "21.52, 22.3, 23.69, 26.7, 33.43"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.355, 5.885, 6.913, 9.433, 14.21", \
            "6.391, 6.927, 7.8, 9.525, 14.06", \
            "7.618, 8.241, 9.246, 11.18, 14.95", \
            "8.865, 9.601, 10.79, 13.04, 17.24"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.552, 11.02, 13.43, 18.22, 27.74", \
            "8.295, 10.25, 12.96, 17.72, 27.02", \
            "11.53, 12.25, 13.57, 17.64, 26.88", \
            "18.98, 19.59, 20.68, 23.15, 29"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-18.72, -48.27, -97.5, -195.9, -392.5", \
            "-18.75, -48.27, -97.46, -195.8, -392.5", \
            "-19.01, -48.48, -97.62, -195.9, -392.5", \
            "-19.11, -48.59, -97.72, -196, -392.6"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-19.98, -49.53, -98.75, -197.1, -393.8", \
            "-19.99, -49.51, -98.71, -197.1, -393.7", \
            "-20.22, -49.7, -98.84, -197.1, -393.7", \
            "-20.31, -49.79, -98.93, -197.2, -393.8"\
          );
        }
      }
    }
  }
  cell (zc_buf_x1) {
    area : 1816.2144;
    cell_leakage_power : 6744.47;
    leakage_power () {
      when : "!A";
      value : 6744.47;
    }
    leakage_power () {
      when : "A";
      value : 6744.47;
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
      capacitance : 23.29;
      max_transition : 40;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 23.15;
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
            "5.171, 5.511, 6.054, 7.007, 8.579", \
            "5.853, 6.153, 6.617, 7.486, 9.011", \
            "6.76, 7.075, 7.571, 8.46, 9.976", \
            "7.359, 7.662, 8.154, 9.093, 10.79"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "7.061, 7.002, 7.085, 7.481, 8.608", \
            "10.26, 10.15, 10.08, 10.14, 10.77", \
            "12.69, 12.71, 12.8, 13.09, 13.72", \
            "19.31, 19.24, 19.2, 19.22, 19.66"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.376, 7.86, 8.707, 10.67, 15.03", \
            "7.984, 8.45, 9.244, 10.99, 15.21", \
            "8.298, 8.786, 9.618, 11.33, 15.11", \
            "7.816, 8.246, 9.04, 10.72, 14.24"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "3.18, 3.798, 5.026, 7.923, 14.02", \
            "3.488, 3.965, 4.907, 7.589, 13.81", \
            "5.471, 5.742, 6.431, 8.304, 13.43", \
            "12.05, 11.98, 12.04, 12.8, 15.98"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-23.92, -53.39, -102.4, -200.4, -396.3", \
            "-24.11, -53.63, -102.8, -200.9, -396.9", \
            "-24.24, -53.73, -102.8, -200.9, -397", \
            "-24.35, -53.86, -103, -201.3, -397.6"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-15.83, -45.29, -94.36, -192.4, -388.2", \
            "-16.11, -45.63, -94.77, -192.9, -388.9", \
            "-16.12, -45.61, -94.74, -192.9, -388.9", \
            "-16.28, -45.77, -94.93, -193.2, -389.5"\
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
            "5.639, 5.961, 6.454, 7.339, 8.836", \
            "6.234, 6.507, 6.948, 7.78, 9.253", \
            "7.155, 7.45, 7.916, 8.753, 10.21", \
            "7.646, 7.949, 8.44, 9.366, 11.03"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "6.943, 6.997, 7.18, 7.653, 8.801", \
            "10.04, 10.02, 10.02, 10.18, 10.88", \
            "12.51, 12.61, 12.75, 13.08, 13.79", \
            "19, 18.97, 18.96, 19.07, 19.61"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8.042, 8.545, 9.475, 11.54, 15.92", \
            "8.602, 9.075, 9.905, 11.76, 16.11", \
            "8.949, 9.447, 10.29, 12.04, 15.9", \
            "8.352, 8.838, 9.672, 11.38, 14.95"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "4.101, 4.857, 6.242, 9.221, 15.39", \
            "4.189, 4.791, 5.974, 8.915, 15.21", \
            "5.862, 6.291, 7.126, 9.253, 14.77", \
            "11.86, 11.92, 12.17, 13.26, 16.83"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-15.83, -45.29, -94.36, -192.4, -388.2", \
            "-16.11, -45.63, -94.77, -192.9, -388.9", \
            "-16.12, -45.61, -94.74, -192.9, -388.9", \
            "-16.28, -45.77, -94.93, -193.2, -389.5"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-23.92, -53.39, -102.4, -200.4, -396.3", \
            "-24.11, -53.63, -102.8, -200.9, -396.9", \
            "-24.24, -53.73, -102.8, -200.9, -397", \
            "-24.35, -53.86, -103, -201.3, -397.6"\
          );
        }
      }
    }
  }
  cell (zc_dff_x1) {
    area : 2574.6336;
    cell_leakage_power : 5759.38;
    leakage_power () {
      when : "!CK & !D";
      value : 5751.78;
    }
    leakage_power () {
      when : "!CK & D";
      value : 5751.79;
    }
    leakage_power () {
      when : "CK & !D";
      value : 5766.97;
    }
    leakage_power () {
      when : "CK & D";
      value : 5766.97;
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
      capacitance : 9.714;
      max_transition : 40;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "3.891, 4.829", \
            "0.9031, 2.016"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.95, 4.77", \
            "0.9617, 1.899"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-3.433, -4.37", \
            "-0.4445, -1.558"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-3.491, -4.312", \
            "-0.5031, -1.441"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 10.18;
      max_transition : 40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 40.44;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 39.38;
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
            "8.143, 8.882, 10.05, 12.29, 16.7", \
            "8.922, 9.688, 10.81, 12.87, 17.05", \
            "9.54, 10.21, 11.32, 13.52, 17.87", \
            "9.94, 10.66, 11.84, 14.16, 18.68"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "15.26, 16.05, 17.56, 21.08, 29.19", \
            "16.6, 17.25, 18.55, 21.81, 29.59", \
            "18.59, 19.16, 20.22, 23.02, 30.3", \
            "20.48, 21.33, 22.8, 25.99, 32.91"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.77, 11.46, 12.55, 14.74, 19.21", \
            "10.75, 11.35, 12.31, 14.35, 18.83", \
            "11.74, 12.35, 13.33, 15.18, 18.86", \
            "11.8, 12.61, 13.9, 16.3, 20.71"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.206, 9.607, 12.01, 16.9, 26.49", \
            "6.772, 8.227, 10.83, 16.02, 25.93", \
            "7.142, 7.946, 9.484, 13.89, 24.44", \
            "10.79, 11.75, 13.36, 16.66, 23.62"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-14.11, -43.66, -92.88, -191.2, -387.9", \
            "-13.65, -43.2, -92.43, -190.8, -387.5", \
            "-14, -43.53, -92.72, -191.1, -387.8", \
            "-14.42, -43.94, -93.14, -191.5, -388.2"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-14.4, -43.95, -93.17, -191.5, -388.1", \
            "-13.93, -43.48, -92.71, -191.1, -387.8", \
            "-14.28, -43.81, -93.01, -191.4, -388", \
            "-14.71, -44.23, -93.43, -191.8, -388.5"\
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
            "7.512, 8.364, 9.637, 11.96, 16.44", \
            "8.055, 9.033, 10.35, 12.56, 16.79", \
            "9.022, 9.742, 10.91, 13.19, 17.61", \
            "9.627, 10.35, 11.55, 13.9, 18.44"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "15.01, 15.81, 17.35, 20.92, 29.04", \
            "16.47, 17.09, 18.37, 21.65, 29.45", \
            "18.64, 19.17, 20.21, 22.99, 30.2", \
            "20.6, 21.44, 22.92, 26.07, 32.94"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.91, 11.58, 12.66, 14.85, 19.32", \
            "10.88, 11.48, 12.44, 14.46, 18.94", \
            "11.86, 12.47, 13.44, 15.29, 18.96", \
            "11.94, 12.75, 14.03, 16.43, 20.83"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.184, 9.594, 12.02, 16.95, 26.59", \
            "6.784, 8.235, 10.85, 16.09, 26.05", \
            "7.095, 7.914, 9.451, 13.92, 24.57", \
            "10.81, 11.75, 13.37, 16.68, 23.65"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-14.4, -43.95, -93.17, -191.5, -388.1", \
            "-13.93, -43.48, -92.71, -191.1, -387.8", \
            "-14.28, -43.81, -93.01, -191.4, -388", \
            "-14.71, -44.23, -93.43, -191.8, -388.5"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-14.11, -43.66, -92.88, -191.2, -387.9", \
            "-13.65, -43.2, -92.43, -190.8, -387.5", \
            "-14, -43.53, -92.72, -191.1, -387.8", \
            "-14.42, -43.94, -93.14, -191.5, -388.2"\
          );
        }
      }
    }
  }
  cell (zc_div2_x1) {
    area : 3891.8880;
    cell_leakage_power : 9626.64;
    leakage_power () {
      when : "!CK & !TAP_IN";
      value : 9624.41;
    }
    leakage_power () {
      when : "CK & !TAP_IN";
      value : 9628.9;
    }
    leakage_power () {
      when : "CK & TAP_IN";
      value : 9628.86;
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
      capacitance : 33.25;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 32.33;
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
            "11.84, 12.11, 12.56, 13.48, 15.26", \
            "12.93, 13.16, 13.56, 14.38, 16.01", \
            "13.78, 14.04, 14.47, 15.35, 17.06", \
            "14.77, 15.06, 15.53, 16.41, 18.07"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "20.1, 20.08, 20.09, 20.23, 20.8", \
            "20.71, 20.74, 20.84, 21.08, 21.68", \
            "21.94, 21.99, 22.14, 22.44, 23.05", \
            "25.09, 25.1, 25.17, 25.34, 25.82"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "15.43, 15.93, 16.85, 18.87, 23.13", \
            "14.97, 15.51, 16.48, 18.54, 22.9", \
            "15.7, 16.17, 16.99, 18.77, 22.76", \
            "16.54, 16.94, 17.66, 19.21, 22.62"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "14.2, 14.13, 14.15, 14.89, 18.39", \
            "13.6, 13.54, 13.62, 14.52, 18.24", \
            "11.33, 11.41, 11.81, 13.28, 17.62", \
            "15.38, 15.41, 15.55, 16.19, 18.83"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-20.91, -50.42, -99.56, -197.7, -393.7", \
            "-20.56, -50.08, -99.26, -197.5, -393.7", \
            "-20.78, -50.25, -99.36, -197.5, -393.6", \
            "-21.05, -50.54, -99.67, -197.9, -394.1"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-18.94, -48.44, -97.57, -195.7, -391.7", \
            "-18.57, -48.09, -97.26, -195.5, -391.7", \
            "-18.79, -48.26, -97.36, -195.5, -391.6", \
            "-19.1, -48.58, -97.7, -195.9, -392.1"\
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
            "11.88, 12.14, 12.58, 13.48, 15.26", \
            "12.89, 13.13, 13.53, 14.34, 15.96", \
            "13.61, 13.87, 14.31, 15.19, 16.9", \
            "14.46, 14.75, 15.22, 16.11, 17.76"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "19.92, 19.91, 19.94, 20.11, 20.68", \
            "20.51, 20.55, 20.65, 20.91, 21.52", \
            "21.81, 21.88, 22, 22.29, 22.88", \
            "24.79, 24.81, 24.86, 25.04, 25.53"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "16.23, 16.7, 17.6, 19.6, 23.87", \
            "15.79, 16.32, 17.26, 19.31, 23.66", \
            "16.39, 16.85, 17.69, 19.51, 23.6", \
            "17.34, 17.75, 18.47, 20.06, 23.56"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "14.53, 14.45, 14.43, 15.06, 18.45", \
            "14.13, 14.06, 14.07, 14.81, 18.35", \
            "11.8, 11.84, 12.12, 13.48, 17.72", \
            "15.28, 15.3, 15.39, 15.99, 18.62"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-18.94, -48.44, -97.57, -195.7, -391.7", \
            "-18.57, -48.09, -97.26, -195.5, -391.7", \
            "-18.79, -48.26, -97.36, -195.5, -391.6", \
            "-19.1, -48.58, -97.7, -195.9, -392.1"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-20.91, -50.42, -99.56, -197.7, -393.7", \
            "-20.56, -50.08, -99.26, -197.5, -393.7", \
            "-20.78, -50.25, -99.36, -197.5, -393.6", \
            "-21.05, -50.54, -99.67, -197.9, -394.1"\
          );
        }
      }
    }
  }
}
