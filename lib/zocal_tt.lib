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
    cell_leakage_power : 3294.13;
    leakage_power () {
      when : "!CK & !D";
      value : 3297.27;
    }
    leakage_power () {
      when : "!CK & D";
      value : 3297.33;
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
      capacitance : 9.302;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "3.598, 4.595", \
            "1.196, 2.368"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.598, 4.595", \
            "1.137, 2.309"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-3.14, -4.136", \
            "-0.7375, -1.909"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-3.14, -4.136", \
            "-0.6789, -1.851"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 11.58;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 19.62;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 17.25;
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
            "8.163, 8.473, 9.196, 11, 15.05", \
            "8.663, 8.952, 9.658, 11.37, 15.17", \
            "8.034, 8.506, 9.389, 11.31, 15.35", \
            "7.444, 8.083, 9.141, 11.23, 15.32"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.46, 15.45, 17.12, 20.72, 28.3", \
            "15.1, 16.03, 17.63, 21.09, 28.59", \
            "17.14, 17.87, 19.1, 21.97, 29.03", \
            "18.6, 19.43, 20.87, 24.02, 30.98"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.75, 8.652, 10.08, 12.45, 16.78", \
            "8.084, 8.664, 9.621, 11.67, 16.31", \
            "8.901, 9.541, 10.54, 12.45, 16.1", \
            "8.892, 9.648, 10.84, 13.04, 17.08"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.19, 11.54, 13.77, 18.29, 27.04", \
            "8.451, 10.07, 12.47, 17.11, 26.08", \
            "8.091, 9.007, 10.58, 14.95, 24.48", \
            "11.15, 12.06, 13.63, 16.87, 23.61"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-27.12, -59.88, -114.4, -223.5, -441.4", \
            "-26.9, -59.64, -114.2, -223.2, -441.2", \
            "-26.72, -59.47, -114, -223.1, -441.1", \
            "-26.82, -59.54, -114.1, -223.1, -441"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-26.89, -59.65, -114.2, -223.2, -441.2", \
            "-26.67, -59.42, -114, -223, -441", \
            "-26.5, -59.25, -113.8, -222.8, -440.8", \
            "-26.59, -59.31, -113.8, -222.8, -440.8"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "6.994, 7.435, 8.268, 10.13, 14.12", \
            "7.621, 8.13, 8.989, 10.72, 14.5", \
            "7.989, 8.541, 9.461, 11.34, 15.24", \
            "9.03, 9.666, 10.7, 12.68, 16.53"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.49, 13.58, 15.47, 19.38, 27.45", \
            "12.55, 13.77, 15.76, 19.69, 27.72", \
            "14.84, 15.81, 17.33, 20.75, 28.32", \
            "18.79, 19.63, 21.08, 24.24, 31.09"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.901, 5.528, 6.79, 9.337, 13.7", \
            "6.023, 6.565, 7.437, 9.171, 13.59", \
            "7.307, 7.864, 8.787, 10.61, 14.23", \
            "8.713, 9.355, 10.4, 12.39, 16.2"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.75, 12.01, 14.15, 18.53, 27.3", \
            "10.09, 11.46, 13.65, 17.97, 26.57", \
            "11.09, 11.86, 13.27, 17.54, 26.17", \
            "16.74, 17.39, 18.56, 21.18, 27.21"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-21.28, -54.04, -108.6, -217.6, -435.5", \
            "-21.47, -54.16, -108.7, -217.6, -435.5", \
            "-21.76, -54.41, -108.9, -217.8, -435.6", \
            "-21.85, -54.52, -109, -217.8, -435.6"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-21.33, -54.09, -108.7, -217.7, -435.6", \
            "-21.52, -54.21, -108.7, -217.7, -435.6", \
            "-21.81, -54.47, -108.9, -217.8, -435.6", \
            "-21.91, -54.57, -109, -217.9, -435.7"\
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
            "8.094, 8.397, 9.115, 10.92, 14.96", \
            "8.561, 8.85, 9.562, 11.29, 15.09", \
            "8.033, 8.498, 9.369, 11.27, 15.26", \
            "7.483, 8.118, 9.17, 11.25, 15.32"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.56, 15.55, 17.21, 20.8, 28.39", \
            "15.19, 16.09, 17.69, 21.13, 28.62", \
            "17.09, 17.83, 19.06, 21.94, 29.01", \
            "18.61, 19.44, 20.87, 23.99, 30.9"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.852, 8.757, 10.18, 12.54, 16.88", \
            "8.139, 8.732, 9.69, 11.76, 16.41", \
            "8.943, 9.584, 10.59, 12.51, 16.2", \
            "8.936, 9.691, 10.88, 13.09, 17.13"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.3, 11.63, 13.87, 18.39, 27.13", \
            "8.649, 10.22, 12.61, 17.24, 26.19", \
            "8.215, 9.148, 10.74, 15.2, 24.66", \
            "11.23, 12.15, 13.72, 17, 23.78"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-26.89, -59.65, -114.2, -223.2, -441.2", \
            "-26.67, -59.42, -114, -223, -441", \
            "-26.5, -59.25, -113.8, -222.8, -440.8", \
            "-26.59, -59.31, -113.8, -222.8, -440.8"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-27.12, -59.88, -114.4, -223.5, -441.4", \
            "-26.9, -59.64, -114.2, -223.2, -441.2", \
            "-26.72, -59.47, -114, -223.1, -441.1", \
            "-26.82, -59.54, -114.1, -223.1, -441"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "7.004, 7.445, 8.278, 10.14, 14.13", \
            "7.629, 8.135, 8.993, 10.72, 14.51", \
            "8.004, 8.555, 9.474, 11.35, 15.24", \
            "9.045, 9.681, 10.71, 12.69, 16.54"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.56, 13.65, 15.53, 19.45, 27.52", \
            "12.59, 13.82, 15.81, 19.74, 27.78", \
            "14.86, 15.83, 17.35, 20.79, 28.37", \
            "18.82, 19.65, 21.11, 24.27, 31.11"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.902, 5.527, 6.785, 9.329, 13.68", \
            "6.027, 6.567, 7.437, 9.166, 13.58", \
            "7.316, 7.872, 8.791, 10.61, 14.23", \
            "8.725, 9.366, 10.4, 12.4, 16.2"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.75, 12, 14.15, 18.53, 27.29", \
            "10.08, 11.46, 13.65, 17.97, 26.57", \
            "11.09, 11.86, 13.27, 17.53, 26.17", \
            "16.73, 17.39, 18.56, 21.17, 27.21"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-21.33, -54.09, -108.7, -217.7, -435.6", \
            "-21.52, -54.21, -108.7, -217.7, -435.6", \
            "-21.81, -54.47, -108.9, -217.8, -435.6", \
            "-21.91, -54.57, -109, -217.9, -435.7"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-21.28, -54.04, -108.6, -217.6, -435.5", \
            "-21.47, -54.16, -108.7, -217.6, -435.5", \
            "-21.76, -54.41, -108.9, -217.8, -435.6", \
            "-21.85, -54.52, -109, -217.8, -435.6"\
          );
        }
      }
    }
  }
}
