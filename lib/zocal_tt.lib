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
            "8.706, 8.989, 9.651, 11.42, 15.41", \
            "10.2, 10.45, 11.03, 12.57, 16.3", \
            "10.1, 10.52, 11.34, 13.18, 17.15", \
            "10.44, 11.07, 12.11, 14.16, 18.25"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.33, 15.33, 17.05, 20.63, 28.23", \
            "14.27, 15.35, 17.1, 20.71, 28.32", \
            "15.17, 16.01, 17.44, 20.82, 28.44", \
            "14.1, 15.38, 17.43, 21.4, 29.18"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.51, 8.385, 9.815, 12.25, 16.62", \
            "7.91, 8.471, 9.434, 11.46, 16.12", \
            "8.723, 9.367, 10.38, 12.29, 15.97", \
            "8.914, 9.673, 10.87, 13.09, 17.16"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.05, 11.41, 13.69, 18.22, 27.02", \
            "8.231, 9.941, 12.39, 17.04, 26.03", \
            "8.242, 9.142, 10.71, 14.98, 24.49", \
            "11.26, 12.17, 13.72, 16.94, 23.63"\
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
            "7.702, 8.158, 8.965, 10.78, 14.72", \
            "8.834, 9.295, 10.07, 11.75, 15.54", \
            "9.224, 9.809, 10.78, 12.74, 16.73", \
            "11.38, 11.99, 12.99, 14.96, 18.87"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.48, 12.92, 15.06, 19.17, 27.41", \
            "11.73, 13.1, 15.26, 19.41, 27.59", \
            "13.78, 14.7, 16.34, 20.07, 27.97", \
            "16.25, 17.2, 18.86, 22.39, 29.65"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.514, 5.072, 6.196, 8.782, 13.24", \
            "5.632, 6.147, 7.029, 8.756, 13.09", \
            "7.32, 7.838, 8.724, 10.51, 14.13", \
            "9.886, 10.45, 11.38, 13.22, 16.91"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.48, 11.77, 13.96, 18.36, 27.16", \
            "9.639, 11.25, 13.49, 17.86, 26.49", \
            "10.46, 11.33, 12.82, 17.18, 26.02", \
            "13.97, 14.8, 16.23, 19.28, 25.89"\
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
            "8.708, 8.987, 9.644, 11.41, 15.4", \
            "10.2, 10.45, 11.03, 12.57, 16.3", \
            "10.13, 10.56, 11.37, 13.2, 17.14", \
            "10.53, 11.16, 12.2, 14.25, 18.34"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.39, 15.39, 17.11, 20.7, 28.29", \
            "14.24, 15.32, 17.07, 20.69, 28.33", \
            "15.01, 15.87, 17.32, 20.73, 28.39", \
            "14.1, 15.37, 17.4, 21.34, 29.09"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.556, 8.449, 9.884, 12.31, 16.67", \
            "7.934, 8.504, 9.47, 11.5, 16.17", \
            "8.702, 9.349, 10.36, 12.29, 15.99", \
            "8.853, 9.61, 10.81, 13.03, 17.1"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.12, 11.49, 13.76, 18.3, 27.09", \
            "8.39, 10.07, 12.5, 17.16, 26.13", \
            "8.355, 9.278, 10.86, 15.19, 24.66", \
            "11.32, 12.23, 13.8, 17.05, 23.8"\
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
            "7.627, 8.081, 8.883, 10.7, 14.63", \
            "8.595, 9.071, 9.859, 11.55, 15.33", \
            "8.77, 9.371, 10.35, 12.3, 16.29", \
            "10.63, 11.22, 12.21, 14.17, 18.07"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.5, 12.95, 15.1, 19.22, 27.45", \
            "11.77, 13.13, 15.3, 19.45, 27.64", \
            "13.79, 14.74, 16.37, 20.08, 28", \
            "15.89, 16.87, 18.57, 22.16, 29.55"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.666, 5.262, 6.438, 9.026, 13.45", \
            "5.888, 6.418, 7.289, 9.017, 13.44", \
            "7.763, 8.297, 9.182, 10.96, 14.58", \
            "10.65, 11.22, 12.16, 14.02, 17.72"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.56, 11.84, 14.02, 18.42, 27.21", \
            "10.01, 11.44, 13.62, 17.94, 26.54", \
            "10.61, 11.46, 12.93, 17.45, 26.15", \
            "14.42, 15.23, 16.64, 19.62, 26.12"\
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
