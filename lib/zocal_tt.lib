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
            "7.727, 8.632, 10.06, 12.43, 16.76", \
            "8.087, 8.667, 9.621, 11.66, 16.31", \
            "8.937, 9.574, 10.57, 12.48, 16.13", \
            "8.989, 9.744, 10.94, 13.14, 17.17"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.19, 11.54, 13.77, 18.28, 27.04", \
            "8.457, 10.07, 12.47, 17.11, 26.08", \
            "8.105, 9.022, 10.6, 14.97, 24.49", \
            "11.18, 12.09, 13.66, 16.9, 23.62"\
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
            "-26.8, -59.56, -114.1, -223.1, -441.1", \
            "-26.59, -59.33, -113.9, -222.9, -440.9", \
            "-26.43, -59.17, -113.7, -222.8, -440.7", \
            "-26.52, -59.23, -113.8, -222.8, -440.7"\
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
            "4.747, 5.347, 6.526, 9.093, 13.48", \
            "5.74, 6.263, 7.133, 8.853, 13.19", \
            "6.71, 7.275, 8.196, 10, 13.63", \
            "7.523, 8.162, 9.2, 11.19, 14.99"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.69, 11.94, 14.1, 18.47, 27.24", \
            "9.729, 11.29, 13.51, 17.87, 26.51", \
            "11.05, 11.85, 13.25, 17.26, 26.04", \
            "16.71, 17.36, 18.53, 21.16, 27.19"\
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
            "-21.03, -53.79, -108.4, -217.4, -435.3", \
            "-21.23, -53.93, -108.4, -217.4, -435.3", \
            "-21.52, -54.18, -108.6, -217.5, -435.3", \
            "-21.61, -54.27, -108.7, -217.6, -435.4"\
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
            "8.098, 8.403, 9.123, 10.93, 14.97", \
            "8.574, 8.868, 9.582, 11.31, 15.11", \
            "8.073, 8.541, 9.416, 11.32, 15.32", \
            "7.583, 8.222, 9.277, 11.36, 15.43"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.54, 15.53, 17.2, 20.79, 28.37", \
            "15.18, 16.08, 17.67, 21.11, 28.61", \
            "17.06, 17.79, 19.03, 21.91, 28.99", \
            "18.57, 19.39, 20.83, 23.97, 30.88"\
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
            "-26.8, -59.56, -114.1, -223.1, -441.1", \
            "-26.59, -59.33, -113.9, -222.9, -440.9", \
            "-26.43, -59.17, -113.7, -222.8, -440.7", \
            "-26.52, -59.23, -113.8, -222.8, -440.7"\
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
            "6.91, 7.353, 8.179, 10.03, 14.02", \
            "7.32, 7.838, 8.717, 10.47, 14.24", \
            "7.391, 7.936, 8.851, 10.73, 14.64", \
            "7.833, 8.467, 9.493, 11.47, 15.31"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.48, 13.6, 15.49, 19.43, 27.5", \
            "12.63, 13.82, 15.8, 19.72, 27.77", \
            "14.88, 15.92, 17.44, 20.81, 28.38", \
            "18.82, 19.64, 21.09, 24.24, 31.15"\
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
            "-21.03, -53.79, -108.4, -217.4, -435.3", \
            "-21.23, -53.93, -108.4, -217.4, -435.3", \
            "-21.52, -54.18, -108.6, -217.5, -435.3", \
            "-21.61, -54.27, -108.7, -217.6, -435.4"\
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
