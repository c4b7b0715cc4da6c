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
  default_max_transition : 200;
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
    area : 1357.1712;
    cell_leakage_power : 3749.49;
    leakage_power () {
      when : "!CK & !D";
      value : 3750.71;
    }
    leakage_power () {
      when : "!CK & D";
      value : 3750.77;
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
      capacitance : 8.512;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "3.423, 4.36", \
            "1.313, 2.544"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.423, 4.36", \
            "1.255, 2.485"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-2.964, -3.902", \
            "-0.8547, -2.085"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-2.964, -3.902", \
            "-0.7961, -2.027"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 10.81;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 18.65;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 16.26;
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
            "6.806, 7.091, 7.736, 9.396, 13.11", \
            "6.974, 7.314, 8.055, 9.719, 13.24", \
            "6.42, 6.873, 7.713, 9.503, 13.24", \
            "5.844, 6.447, 7.432, 9.352, 13.1"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.38, 13.27, 14.87, 18.23, 25.29", \
            "12.73, 13.58, 15.16, 18.45, 25.52", \
            "14.12, 14.96, 16.35, 19.1, 25.81", \
            "15.1, 15.89, 17.3, 20.38, 27.13"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.796, 6.494, 7.792, 10.06, 14.08", \
            "6.484, 7.022, 7.883, 9.554, 13.67", \
            "7.102, 7.674, 8.595, 10.36, 13.79", \
            "7.116, 7.793, 8.864, 10.84, 14.52"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.709, 9.964, 12.07, 16.29, 24.45", \
            "6.272, 8.391, 10.81, 15.17, 23.44", \
            "7.404, 8.294, 9.817, 13.07, 22.01", \
            "9.682, 10.56, 12.07, 15.19, 21.64"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-27.65, -63.79, -124, -244.2, -484.5", \
            "-27.6, -63.7, -123.8, -244, -484.3", \
            "-27.38, -63.49, -123.6, -243.9, -484.2", \
            "-27.62, -63.67, -123.8, -243.9, -484.2"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-27.29, -63.43, -123.6, -243.8, -484.1", \
            "-27.25, -63.34, -123.5, -243.7, -484", \
            "-27.04, -63.15, -123.3, -243.5, -483.8", \
            "-27.28, -63.33, -123.4, -243.6, -483.9"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "6.03, 6.426, 7.185, 8.895, 12.57", \
            "6.408, 6.89, 7.736, 9.443, 12.94", \
            "6.803, 7.32, 8.169, 9.9, 13.53", \
            "7.809, 8.388, 9.323, 11.13, 14.67"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.72, 11.81, 13.61, 17.29, 24.77", \
            "10.83, 11.96, 13.81, 17.5, 24.99", \
            "12.43, 13.49, 15.17, 18.32, 25.4", \
            "15.48, 16.27, 17.67, 20.69, 27.33"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.078, 4.559, 5.557, 7.912, 11.96", \
            "4.869, 5.372, 6.2, 7.863, 11.67", \
            "5.608, 6.126, 6.974, 8.673, 12.1", \
            "6.208, 6.79, 7.732, 9.543, 13.04"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.248, 10.39, 12.39, 16.44, 24.5", \
            "7.614, 9.531, 11.76, 15.87, 23.88", \
            "9.676, 10.45, 11.84, 14.93, 23.33", \
            "14.01, 14.65, 15.81, 18.41, 24.33"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-23.44, -59.55, -119.7, -239.9, -480.2", \
            "-23.71, -59.75, -119.8, -240, -480.2", \
            "-24.01, -60.01, -120, -240.1, -480.2", \
            "-24.1, -60.11, -120.1, -240.2, -480.3"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-23.17, -59.29, -119.4, -239.6, -479.9", \
            "-23.47, -59.5, -119.6, -239.7, -479.9", \
            "-23.76, -59.76, -119.8, -239.8, -480", \
            "-23.84, -59.85, -119.9, -239.9, -480"\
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
            "6.737, 7.017, 7.654, 9.313, 13.03", \
            "6.904, 7.239, 7.969, 9.642, 13.17", \
            "6.466, 6.918, 7.746, 9.523, 13.22", \
            "5.995, 6.598, 7.58, 9.493, 13.22"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.43, 13.33, 14.91, 18.27, 25.36", \
            "12.75, 13.59, 15.14, 18.43, 25.51", \
            "14.01, 14.82, 16.22, 19, 25.73", \
            "15.06, 15.85, 17.27, 20.34, 27.03"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.912, 6.595, 7.946, 10.19, 14.21", \
            "6.539, 7.081, 7.959, 9.645, 13.78", \
            "7.102, 7.679, 8.608, 10.39, 13.85", \
            "7.048, 7.727, 8.799, 10.78, 14.47"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.821, 10.07, 12.18, 16.38, 24.52", \
            "6.471, 8.59, 10.97, 15.31, 23.57", \
            "7.512, 8.413, 9.961, 13.28, 22.23", \
            "9.718, 10.6, 12.13, 15.28, 21.81"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-27.29, -63.43, -123.6, -243.8, -484.1", \
            "-27.25, -63.34, -123.5, -243.7, -484", \
            "-27.04, -63.15, -123.3, -243.5, -483.8", \
            "-27.28, -63.33, -123.4, -243.6, -483.9"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-27.65, -63.79, -124, -244.2, -484.5", \
            "-27.6, -63.7, -123.8, -244, -484.3", \
            "-27.38, -63.49, -123.6, -243.9, -484.2", \
            "-27.62, -63.67, -123.8, -243.9, -484.2"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "5.921, 6.318, 7.068, 8.768, 12.45", \
            "6.061, 6.549, 7.391, 9.134, 12.64", \
            "6.116, 6.622, 7.473, 9.211, 12.83", \
            "6.43, 7.005, 7.938, 9.741, 13.27"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.74, 11.82, 13.64, 17.33, 24.82", \
            "10.91, 12.03, 13.85, 17.55, 25.03", \
            "12.45, 13.5, 15.24, 18.39, 25.44", \
            "15.49, 16.29, 17.67, 20.7, 27.33"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.234, 4.744, 5.832, 8.169, 12.19", \
            "5.198, 5.721, 6.555, 8.194, 12.11", \
            "6.307, 6.814, 7.67, 9.373, 12.79", \
            "7.594, 8.174, 9.117, 10.93, 14.44"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.306, 10.46, 12.46, 16.49, 24.55", \
            "8.148, 9.796, 11.9, 15.97, 23.94", \
            "9.678, 10.47, 11.84, 15.21, 23.46", \
            "14.02, 14.67, 15.85, 18.44, 24.34"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-23.17, -59.29, -119.4, -239.6, -479.9", \
            "-23.47, -59.5, -119.6, -239.7, -479.9", \
            "-23.76, -59.76, -119.8, -239.8, -480", \
            "-23.84, -59.85, -119.9, -239.9, -480"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-23.44, -59.55, -119.7, -239.9, -480.2", \
            "-23.71, -59.75, -119.8, -240, -480.2", \
            "-24.01, -60.01, -120, -240.1, -480.2", \
            "-24.1, -60.11, -120.1, -240.2, -480.3"\
          );
        }
      }
    }
  }
}
