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
            "5.823, 6.517, 7.829, 10.09, 14.11", \
            "6.485, 7.024, 7.888, 9.56, 13.68", \
            "7.067, 7.644, 8.567, 10.34, 13.77", \
            "7.01, 7.691, 8.763, 10.74, 14.42"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.711, 9.967, 12.08, 16.29, 24.45", \
            "6.263, 8.389, 10.81, 15.17, 23.44", \
            "7.389, 8.281, 9.808, 13.06, 22", \
            "9.646, 10.52, 12.03, 15.16, 21.63"\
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
            "-27.42, -63.56, -123.7, -244, -484.3", \
            "-27.37, -63.47, -123.6, -243.8, -484.1", \
            "-27.15, -63.26, -123.4, -243.6, -484", \
            "-27.38, -63.44, -123.5, -243.7, -484"\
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
            "4.235, 4.747, 5.839, 8.178, 12.21", \
            "5.194, 5.719, 6.556, 8.199, 12.12", \
            "6.299, 6.808, 7.666, 9.373, 12.8", \
            "7.583, 8.165, 9.109, 10.93, 14.43"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.309, 10.46, 12.46, 16.49, 24.56", \
            "8.151, 9.8, 11.91, 15.97, 23.95", \
            "9.682, 10.47, 11.84, 15.22, 23.47", \
            "14.03, 14.68, 15.85, 18.45, 24.35"\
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
            "-23.49, -59.61, -119.8, -240, -480.2", \
            "-23.77, -59.81, -119.9, -240, -480.2", \
            "-24.08, -60.08, -120.1, -240.2, -480.3", \
            "-24.17, -60.18, -120.2, -240.2, -480.4"\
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
            "6.732, 7.01, 7.646, 9.304, 13.02", \
            "6.888, 7.218, 7.946, 9.618, 13.15", \
            "6.424, 6.87, 7.698, 9.469, 13.16", \
            "5.885, 6.484, 7.463, 9.372, 13.1"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.45, 13.35, 14.92, 18.28, 25.37", \
            "12.77, 13.62, 15.17, 18.45, 25.53", \
            "14.05, 14.87, 16.26, 19.03, 25.75", \
            "15.12, 15.91, 17.31, 20.36, 27.04"\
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
            "-27.42, -63.56, -123.7, -244, -484.3", \
            "-27.37, -63.47, -123.6, -243.8, -484.1", \
            "-27.15, -63.26, -123.4, -243.6, -484", \
            "-27.38, -63.44, -123.5, -243.7, -484"\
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
            "6.037, 6.432, 7.192, 8.903, 12.58", \
            "6.417, 6.898, 7.741, 9.446, 12.95", \
            "6.817, 7.334, 8.182, 9.91, 13.53", \
            "7.823, 8.402, 9.337, 11.14, 14.68"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.77, 11.86, 13.66, 17.35, 24.83", \
            "10.87, 12, 13.85, 17.55, 25.04", \
            "12.44, 13.5, 15.19, 18.35, 25.44", \
            "15.5, 16.3, 17.69, 20.72, 27.36"\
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
            "-23.49, -59.61, -119.8, -240, -480.2", \
            "-23.77, -59.81, -119.9, -240, -480.2", \
            "-24.08, -60.08, -120.1, -240.2, -480.3", \
            "-24.17, -60.18, -120.2, -240.2, -480.4"\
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
