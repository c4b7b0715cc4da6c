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
            "7.437, 7.709, 8.344, 9.962, 13.62", \
            "8.37, 8.665, 9.292, 10.8, 14.27", \
            "7.974, 8.414, 9.221, 10.98, 14.72", \
            "8.243, 8.837, 9.803, 11.71, 15.5"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.11, 13.11, 14.73, 18.1, 25.21", \
            "12.01, 13.01, 14.69, 18.11, 25.33", \
            "12.76, 13.76, 15.25, 18.33, 25.46", \
            "11.94, 13.1, 14.97, 18.63, 25.99"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.595, 6.294, 7.545, 9.883, 13.95", \
            "6.339, 6.892, 7.756, 9.433, 13.55", \
            "6.927, 7.519, 8.448, 10.22, 13.68", \
            "7.219, 7.894, 8.967, 10.96, 14.66"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.541, 9.823, 11.98, 16.22, 24.44", \
            "6.222, 8.272, 10.75, 15.14, 23.42", \
            "7.502, 8.388, 9.901, 13.1, 22.01", \
            "9.564, 10.45, 11.97, 15.09, 21.55"\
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
            "6.732, 7.156, 7.899, 9.581, 13.22", \
            "7.363, 7.872, 8.697, 10.32, 13.83", \
            "7.694, 8.248, 9.154, 10.97, 14.69", \
            "9.518, 10.07, 11, 12.81, 16.43"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.902, 11.25, 13.27, 17.1, 24.72", \
            "10.27, 11.49, 13.47, 17.32, 24.9", \
            "11.82, 12.92, 14.53, 17.87, 25.18", \
            "13.66, 14.56, 16.13, 19.44, 26.5"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.869, 4.34, 5.29, 7.635, 11.74", \
            "4.802, 5.289, 6.118, 7.785, 11.59", \
            "6.119, 6.606, 7.434, 9.108, 12.53", \
            "8.118, 8.639, 9.497, 11.2, 14.64"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.083, 10.27, 12.27, 16.35, 24.44", \
            "7.619, 9.49, 11.75, 15.85, 23.87", \
            "9.211, 10.05, 11.51, 14.85, 23.31", \
            "11.86, 12.66, 14.06, 17.02, 23.39"\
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
            "7.424, 7.691, 8.324, 9.937, 13.59", \
            "8.34, 8.641, 9.271, 10.79, 14.26", \
            "8.009, 8.452, 9.257, 11.01, 14.72", \
            "8.34, 8.932, 9.898, 11.8, 15.59"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.13, 13.12, 14.75, 18.13, 25.25", \
            "11.93, 12.94, 14.63, 18.07, 25.32", \
            "12.56, 13.55, 15.08, 18.2, 25.37", \
            "11.95, 13.11, 14.96, 18.58, 25.87"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.641, 6.364, 7.634, 9.962, 14.02", \
            "6.364, 6.922, 7.799, 9.486, 13.61", \
            "6.901, 7.498, 8.432, 10.22, 13.7", \
            "7.152, 7.824, 8.896, 10.89, 14.59"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.615, 9.902, 12.06, 16.3, 24.5", \
            "6.361, 8.45, 10.89, 15.27, 23.54", \
            "7.619, 8.516, 10.05, 13.32, 22.22", \
            "9.603, 10.5, 12.04, 15.19, 21.73"\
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
            "6.631, 7.052, 7.786, 9.473, 13.11", \
            "7.054, 7.57, 8.415, 10.06, 13.57", \
            "7.179, 7.722, 8.633, 10.46, 14.18", \
            "8.637, 9.181, 10.09, 11.9, 15.51"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.925, 11.28, 13.31, 17.15, 24.76", \
            "10.32, 11.55, 13.51, 17.35, 24.94", \
            "11.75, 12.85, 14.57, 17.89, 25.21", \
            "13.27, 14.2, 15.81, 19.19, 26.35"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.027, 4.511, 5.522, 7.898, 11.98", \
            "5.09, 5.602, 6.429, 8.079, 11.97", \
            "6.639, 7.133, 7.955, 9.632, 13.05", \
            "9.011, 9.542, 10.41, 12.13, 15.58"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.169, 10.33, 12.34, 16.41, 24.49", \
            "8.036, 9.763, 11.89, 15.95, 23.92", \
            "9.366, 10.2, 11.64, 15.18, 23.46", \
            "12.36, 13.13, 14.49, 17.38, 23.64"\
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
