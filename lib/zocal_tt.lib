library (zocal_tt) {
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
  nom_voltage : 3.3;
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
  }
  default_operating_conditions : tt;
  voltage_map (VCC, 3.3);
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
    cell_leakage_power : 3294.13;
    leakage_power () {
      when : "!CK & !D";
      value : 3297.14;
    }
    leakage_power () {
      when : "!CK & D";
      value : 3297.44;
    }
    leakage_power () {
      when : "CK & !D";
      value : 3290.96;
    }
    leakage_power () {
      when : "CK & D";
      value : 3290.96;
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
      capacitance : 8.751;
      max_transition : 40;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "1.723, 3.071", \
            "-0.6789, 0.7859"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "1.723, 3.013", \
            "-0.7375, 0.7273"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-1.265, -2.612", \
            "1.137, -0.3273"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-1.265, -2.554", \
            "1.196, -0.2687"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 9.243;
      max_transition : 40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 19.42;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 18.91;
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
            "5.611, 6.356, 7.396, 9.354, 13.43", \
            "5.687, 6.406, 7.511, 9.558, 13.54", \
            "6.034, 6.62, 7.606, 9.595, 13.64", \
            "5.531, 6.24, 7.392, 9.598, 13.77"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.43, 12.3, 13.95, 17.55, 25.3", \
            "12.7, 13.31, 14.65, 17.96, 25.5", \
            "13.73, 14.52, 15.93, 18.94, 25.96", \
            "15.47, 16.3, 17.75, 20.9, 27.82"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "6.986, 7.594, 8.842, 11.27, 15.61", \
            "7.513, 8.028, 8.886, 10.68, 15.14", \
            "8.05, 8.669, 9.658, 11.54, 15.2", \
            "7.559, 8.363, 9.614, 11.9, 16.01"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "7.427, 8.851, 11.17, 15.69, 24.46", \
            "5.054, 6.722, 9.672, 14.48, 23.47", \
            "6.661, 7.568, 9.1, 12.39, 21.92", \
            "9.381, 10.34, 11.92, 15.12, 21.78"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-28.39, -61.15, -115.7, -224.7, -442.7", \
            "-28.18, -60.93, -115.5, -224.5, -442.5", \
            "-28.03, -60.77, -115.3, -224.4, -442.3", \
            "-28.12, -60.83, -115.4, -224.4, -442.3"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-26.58, -59.34, -113.9, -222.9, -440.8", \
            "-26.38, -59.12, -113.7, -222.7, -440.7", \
            "-26.23, -58.97, -113.5, -222.6, -440.5", \
            "-26.3, -59.01, -113.5, -222.5, -440.5"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "5.57, 6.031, 6.866, 8.709, 12.71", \
            "5.858, 6.402, 7.349, 9.273, 13.1", \
            "6.502, 7.072, 8.011, 9.893, 13.79", \
            "7.463, 8.136, 9.219, 11.28, 15.18"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.997, 10.98, 12.79, 16.64, 24.66", \
            "10.59, 11.57, 13.28, 17.01, 24.93", \
            "12.5, 13.49, 15.17, 18.34, 25.67", \
            "17.1, 17.83, 19.11, 22, 28.64"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.27, 4.715, 5.577, 7.93, 12.36", \
            "5.157, 5.692, 6.541, 8.214, 12.24", \
            "6.182, 6.765, 7.71, 9.536, 13.14", \
            "7.287, 7.971, 9.069, 11.14, 15.02"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "7.463, 8.873, 11.16, 15.61, 24.42", \
            "6.461, 7.685, 10.52, 15.08, 23.76", \
            "9.586, 10.29, 11.58, 14.57, 23.43", \
            "15.47, 16.03, 17.09, 19.5, 25.26"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-22.01, -54.77, -109.3, -218.3, -436.2", \
            "-22.16, -54.86, -109.4, -218.3, -436.2", \
            "-22.43, -55.09, -109.5, -218.4, -436.3", \
            "-22.52, -55.19, -109.6, -218.5, -436.3"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-20.65, -53.41, -108, -217, -434.9", \
            "-20.83, -53.53, -108, -217, -434.9", \
            "-21.13, -53.78, -108.2, -217.1, -434.9", \
            "-21.24, -53.9, -108.3, -217.2, -435"\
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
            "6.514, 7.019, 7.92, 9.811, 13.87", \
            "6.496, 7.102, 8.096, 10.04, 13.97", \
            "6.59, 7.145, 8.096, 10.05, 14.08", \
            "5.995, 6.692, 7.826, 10.01, 14.16"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.97, 12.9, 14.54, 18.14, 25.88", \
            "13, 13.66, 15.14, 18.52, 26.09", \
            "14.13, 14.95, 16.38, 19.38, 26.51", \
            "15.6, 16.47, 17.97, 21.21, 28.26"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.063, 7.652, 8.906, 11.3, 15.62", \
            "7.572, 8.076, 8.927, 10.72, 15.15", \
            "8.126, 8.731, 9.706, 11.58, 15.21", \
            "7.632, 8.427, 9.668, 11.94, 16.03"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "7.606, 9.025, 11.36, 15.88, 24.67", \
            "5.341, 7.026, 9.886, 14.66, 23.65", \
            "6.848, 7.756, 9.289, 12.61, 22.09", \
            "9.556, 10.52, 12.11, 15.33, 21.99"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-26.58, -59.34, -113.9, -222.9, -440.8", \
            "-26.38, -59.12, -113.7, -222.7, -440.7", \
            "-26.23, -58.97, -113.5, -222.6, -440.5", \
            "-26.3, -59.01, -113.5, -222.5, -440.5"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-28.39, -61.15, -115.7, -224.7, -442.7", \
            "-28.18, -60.93, -115.5, -224.5, -442.5", \
            "-28.03, -60.77, -115.3, -224.4, -442.3", \
            "-28.12, -60.83, -115.4, -224.4, -442.3"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "5.76, 6.209, 7.043, 8.891, 12.89", \
            "6.082, 6.617, 7.536, 9.419, 13.25", \
            "6.743, 7.305, 8.228, 10.09, 13.95", \
            "7.723, 8.388, 9.457, 11.49, 15.37"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.5, 11.53, 13.38, 17.25, 25.31", \
            "10.96, 11.98, 13.75, 17.56, 25.5", \
            "12.77, 13.8, 15.47, 18.75, 26.17", \
            "17.34, 18.09, 19.41, 22.34, 29"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.366, 4.802, 5.658, 8.014, 12.41", \
            "5.32, 5.826, 6.653, 8.288, 12.3", \
            "6.39, 6.956, 7.873, 9.661, 13.22", \
            "7.536, 8.206, 9.284, 11.33, 15.15"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "7.8, 9.188, 11.45, 15.9, 24.7", \
            "6.689, 8.055, 10.84, 15.38, 24.04", \
            "9.719, 10.45, 11.76, 14.85, 23.69", \
            "15.56, 16.15, 17.22, 19.67, 25.44"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-20.65, -53.41, -108, -217, -434.9", \
            "-20.83, -53.53, -108, -217, -434.9", \
            "-21.13, -53.78, -108.2, -217.1, -434.9", \
            "-21.24, -53.9, -108.3, -217.2, -435"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-22.01, -54.77, -109.3, -218.3, -436.2", \
            "-22.16, -54.86, -109.4, -218.3, -436.2", \
            "-22.43, -55.09, -109.5, -218.4, -436.3", \
            "-22.52, -55.19, -109.6, -218.5, -436.3"\
          );
        }
      }
    }
  }
  cell (zc_buf_x1) {
    area : 1816.2144;
    cell_leakage_power : 8022.46;
    leakage_power () {
      when : "!A";
      value : 8022.46;
    }
    leakage_power () {
      when : "A";
      value : 8022.46;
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
      capacitance : 22.19;
      max_transition : 40;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 21.93;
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
            "3.794, 4.03, 4.41, 5.113, 6.311", \
            "4.639, 4.868, 5.221, 5.83, 6.916", \
            "5.335, 5.568, 5.946, 6.63, 7.787", \
            "5.914, 6.133, 6.489, 7.17, 8.43"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "6.332, 6.251, 6.191, 6.384, 7.063", \
            "8.645, 8.579, 8.511, 8.468, 8.795", \
            "9.521, 9.482, 9.484, 9.697, 10.33", \
            "15.04, 14.99, 14.93, 14.9, 15.08"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.807, 6.198, 6.914, 8.647, 12.48", \
            "6.426, 6.805, 7.487, 9.038, 12.74", \
            "6.718, 7.118, 7.79, 9.257, 12.64", \
            "6.356, 6.7, 7.323, 8.691, 11.68"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "2.363, 2.839, 4.003, 6.532, 11.78", \
            "2.821, 3.157, 4.007, 6.28, 11.63", \
            "4.196, 4.44, 5.02, 6.69, 11.29", \
            "9.31, 9.221, 9.209, 9.76, 12.6"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-26.83, -59.57, -114, -222.7, -439.9", \
            "-26.92, -59.59, -114, -222.8, -440.2", \
            "-27.15, -59.85, -114.3, -223, -440.1", \
            "-27.24, -59.96, -114.5, -223.4, -441"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-18.28, -50.99, -105.4, -214.1, -431.2", \
            "-18.27, -50.99, -105.5, -214.3, -431.6", \
            "-18.44, -51.14, -105.6, -214.3, -431.5", \
            "-18.55, -51.26, -105.8, -214.7, -432.3"\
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
            "4.084, 4.313, 4.679, 5.347, 6.492", \
            "4.932, 5.14, 5.453, 6.034, 7.083", \
            "5.621, 5.848, 6.203, 6.854, 7.961", \
            "6.09, 6.313, 6.671, 7.351, 8.595"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "6.174, 6.149, 6.221, 6.433, 7.183", \
            "8.541, 8.5, 8.469, 8.484, 8.874", \
            "9.248, 9.286, 9.402, 9.691, 10.37", \
            "14.78, 14.73, 14.68, 14.71, 14.98"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "6.334, 6.754, 7.564, 9.406, 13.26", \
            "6.93, 7.338, 8.068, 9.709, 13.52", \
            "7.242, 7.646, 8.354, 9.884, 13.36", \
            "6.766, 7.143, 7.823, 9.231, 12.31"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "3.143, 3.833, 5.085, 7.668, 12.95", \
            "3.342, 3.877, 4.908, 7.438, 12.81", \
            "4.515, 4.891, 5.639, 7.591, 12.41", \
            "9.07, 9.081, 9.257, 10.16, 13.4"\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "-18.28, -50.99, -105.4, -214.1, -431.2", \
            "-18.27, -50.99, -105.5, -214.3, -431.6", \
            "-18.44, -51.14, -105.6, -214.3, -431.5", \
            "-18.55, -51.26, -105.8, -214.7, -432.3"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-26.83, -59.57, -114, -222.7, -439.9", \
            "-26.92, -59.59, -114, -222.8, -440.2", \
            "-27.15, -59.85, -114.3, -223, -440.1", \
            "-27.24, -59.96, -114.5, -223.4, -441"\
          );
        }
      }
    }
  }
  cell (zc_dff_x1) {
    area : 2574.6336;
    cell_leakage_power : 6592.54;
    leakage_power () {
      when : "!CK & !D";
      value : 6589.12;
    }
    leakage_power () {
      when : "!CK & D";
      value : 6589.11;
    }
    leakage_power () {
      when : "CK & !D";
      value : 6595.96;
    }
    leakage_power () {
      when : "CK & D";
      value : 6595.96;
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
      capacitance : 8.695;
      max_transition : 40;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "3.481, 4.477", \
            "0.7273, 2.016"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.54, 4.477", \
            "0.7859, 2.016"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-3.023, -4.019", \
            "-0.2687, -1.558"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-3.081, -4.019", \
            "-0.3273, -1.558"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 9.312;
      max_transition : 40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 38.21;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 36.96;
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
            "6.741, 7.283, 8.214, 10.12, 14.12", \
            "7.167, 7.826, 8.852, 10.73, 14.5", \
            "7.675, 8.253, 9.225, 11.19, 15.16", \
            "7.938, 8.61, 9.712, 11.86, 15.98"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.66, 13.45, 14.9, 18.25, 25.82", \
            "13.57, 14.13, 15.38, 18.6, 26.08", \
            "14.68, 15.45, 16.7, 19.47, 26.49", \
            "15.97, 16.8, 18.26, 21.41, 28.36"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.785, 8.388, 9.385, 11.45, 15.68", \
            "8.262, 8.735, 9.52, 11.19, 15.36", \
            "9.153, 9.704, 10.6, 12.34, 15.81", \
            "9.326, 10.08, 11.27, 13.47, 17.5"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "6.63, 8.059, 10.41, 15.06, 24.01", \
            "4.909, 6.211, 8.922, 13.98, 23.24", \
            "6.23, 7.058, 8.535, 11.96, 21.87", \
            "9.076, 10, 11.59, 14.81, 21.56"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-17.06, -49.84, -104.4, -213.5, -431.4", \
            "-16.87, -49.61, -104.2, -213.2, -431.2", \
            "-17.38, -50.11, -104.6, -213.6, -431.6", \
            "-17.71, -50.44, -105, -214, -431.9"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-17.34, -50.13, -104.7, -213.8, -431.7", \
            "-17.16, -49.9, -104.5, -213.5, -431.5", \
            "-17.67, -50.4, -104.9, -213.9, -431.9", \
            "-18.01, -50.73, -105.3, -214.3, -432.2"\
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
            "6.238, 6.903, 7.916, 9.876, 13.9", \
            "6.569, 7.333, 8.483, 10.48, 14.3", \
            "7.302, 7.909, 8.919, 10.92, 14.94", \
            "7.696, 8.374, 9.487, 11.65, 15.79"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.43, 13.19, 14.68, 18.09, 25.67", \
            "13.48, 14, 15.26, 18.45, 25.92", \
            "14.62, 15.39, 16.65, 19.41, 26.35", \
            "16.06, 16.89, 18.33, 21.44, 28.29"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.915, 8.495, 9.484, 11.53, 15.77", \
            "8.36, 8.835, 9.615, 11.29, 15.44", \
            "9.257, 9.801, 10.7, 12.43, 15.9", \
            "9.445, 10.2, 11.38, 13.58, 17.6"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "6.603, 8.051, 10.44, 15.13, 24.11", \
            "4.898, 6.183, 8.928, 14.07, 23.37", \
            "6.204, 7.033, 8.517, 11.99, 22.01", \
            "9.097, 10.04, 11.62, 14.84, 21.62"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-17.34, -50.13, -104.7, -213.8, -431.7", \
            "-17.16, -49.9, -104.5, -213.5, -431.5", \
            "-17.67, -50.4, -104.9, -213.9, -431.9", \
            "-18.01, -50.73, -105.3, -214.3, -432.2"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-17.06, -49.84, -104.4, -213.5, -431.4", \
            "-16.87, -49.61, -104.2, -213.2, -431.2", \
            "-17.38, -50.11, -104.6, -213.6, -431.6", \
            "-17.71, -50.44, -105, -214, -431.9"\
          );
        }
      }
    }
  }
  cell (zc_div2_x1) {
    area : 3891.8880;
    cell_leakage_power : 11319.8;
    leakage_power () {
      when : "!CK & !TAP_IN";
      value : 11318.4;
    }
    leakage_power () {
      when : "CK & !TAP_IN";
      value : 11321.1;
    }
    leakage_power () {
      when : "CK & TAP_IN";
      value : 11321.1;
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
      capacitance : 31.02;
      max_transition : 40;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 29.92;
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
            "9.57, 9.763, 10.09, 10.73, 12.02", \
            "10.61, 10.78, 11.05, 11.63, 12.82", \
            "11.16, 11.35, 11.66, 12.31, 13.59", \
            "12.17, 12.39, 12.73, 13.39, 14.62"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "17, 16.99, 16.99, 17.06, 17.33", \
            "17.18, 17.2, 17.3, 17.53, 17.97", \
            "18.39, 18.42, 18.48, 18.68, 19.07", \
            "20.35, 20.36, 20.4, 20.5, 20.8"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "11.4, 11.77, 12.49, 14.12, 17.72", \
            "11.21, 11.61, 12.36, 14.02, 17.73", \
            "12.29, 12.62, 13.24, 14.62, 17.82", \
            "13.07, 13.36, 13.88, 15.03, 17.71"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.12, 12.04, 11.96, 12.27, 14.9", \
            "11, 10.93, 10.9, 11.52, 14.62", \
            "9.344, 9.357, 9.56, 10.46, 13.99", \
            "13.22, 13.22, 13.27, 13.64, 15.54"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-24.15, -56.93, -111.5, -220.5, -438", \
            "-23.8, -56.51, -111, -220, -437.6", \
            "-24.25, -56.94, -111.4, -220.2, -437.6", \
            "-24.46, -57.16, -111.7, -220.6, -438.2"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-21.01, -53.79, -108.4, -217.3, -434.8", \
            "-20.65, -53.36, -107.9, -216.8, -434.4", \
            "-21.11, -53.79, -108.2, -217.1, -434.5", \
            "-21.36, -54.05, -108.5, -217.5, -435.1"\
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
            "9.694, 9.9, 10.22, 10.84, 12.1", \
            "10.64, 10.82, 11.1, 11.67, 12.83", \
            "10.99, 11.19, 11.52, 12.17, 13.44", \
            "11.8, 12.01, 12.37, 13.03, 14.27"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "16.68, 16.67, 16.69, 16.79, 17.09", \
            "16.86, 16.89, 17, 17.25, 17.7", \
            "18.08, 18.11, 18.18, 18.34, 18.71", \
            "19.68, 19.69, 19.72, 19.83, 20.16"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "12.66, 13.03, 13.69, 15.27, 18.82", \
            "12.37, 12.75, 13.51, 15.17, 18.87", \
            "13.35, 13.69, 14.33, 15.77, 19.12", \
            "14.2, 14.5, 15.04, 16.27, 19.15"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.3, 12.21, 12.12, 12.38, 14.88", \
            "11.58, 11.51, 11.44, 11.84, 14.69", \
            "9.268, 9.307, 9.456, 10.4, 13.99", \
            "12.69, 12.66, 12.69, 13.03, 15.03"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-21.01, -53.79, -108.4, -217.3, -434.8", \
            "-20.65, -53.36, -107.9, -216.8, -434.4", \
            "-21.11, -53.79, -108.2, -217.1, -434.5", \
            "-21.36, -54.05, -108.5, -217.5, -435.1"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-24.15, -56.93, -111.5, -220.5, -438", \
            "-23.8, -56.51, -111, -220, -437.6", \
            "-24.25, -56.94, -111.4, -220.2, -437.6", \
            "-24.46, -57.16, -111.7, -220.6, -438.2"\
          );
        }
      }
    }
  }
}
