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
    cell_leakage_power : 2875.23;
    leakage_power () {
      when : "!CK & !D";
      value : 2882.49;
    }
    leakage_power () {
      when : "!CK & D";
      value : 2882.56;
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
      capacitance : 10.27;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "3.774, 4.653", \
            "1.079, 2.134"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.774, 4.653", \
            "1.079, 2.134"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-3.316, -4.195", \
            "-0.6203, -1.675"\
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-3.316, -4.195", \
            "-0.6203, -1.675"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 12.5;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 20.71;
    }
    pin (CK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 18.45;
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
            "10, 10.37, 11.2, 13.2, 17.59", \
            "10.65, 10.96, 11.7, 13.53, 17.68", \
            "10.14, 10.65, 11.6, 13.69, 18.05", \
            "9.512, 10.2, 11.34, 13.62, 18.12"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "17.03, 18.06, 19.83, 23.64, 31.82", \
            "18, 18.95, 20.63, 24.25, 32.19", \
            "20.52, 21.16, 22.4, 25.5, 32.94", \
            "23.04, 23.93, 25.44, 28.68, 35.62"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.58, 11.51, 12.94, 15.5, 20.2", \
            "10.31, 10.95, 12.1, 14.66, 19.67", \
            "11.27, 11.95, 13.04, 15.09, 19.05", \
            "11.28, 12.11, 13.43, 15.88, 20.33"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.97, 13.38, 15.75, 20.57, 29.92", \
            "10.56, 12.08, 14.57, 19.51, 29.17", \
            "9.013, 9.996, 11.91, 17.47, 27.46", \
            "13.14, 14.09, 15.7, 19.02, 26.04"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-26.56, -56.1, -105.3, -203.6, -400.2", \
            "-26.23, -55.78, -105, -203.4, -400", \
            "-26.06, -55.6, -104.8, -203.2, -399.9", \
            "-26.11, -55.63, -104.8, -203.2, -399.9"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-26.33, -55.87, -105.1, -203.4, -400", \
            "-26, -55.55, -104.8, -203.2, -399.8", \
            "-25.83, -55.37, -104.6, -203, -399.7", \
            "-25.88, -55.4, -104.6, -203, -399.7"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "8.294, 8.798, 9.718, 11.75, 16.08", \
            "9.153, 9.646, 10.5, 12.35, 16.45", \
            "9.543, 10.14, 11.15, 13.19, 17.39", \
            "10.61, 11.31, 12.44, 14.63, 18.86"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.37, 15.55, 17.58, 21.78, 30.55", \
            "14.69, 15.99, 18.06, 22.25, 30.85", \
            "17.37, 18.29, 19.95, 23.68, 31.76", \
            "23.06, 23.92, 25.44, 28.7, 35.48"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "6.049, 6.741, 8.17, 10.87, 15.6", \
            "7.116, 7.69, 8.586, 10.56, 15.45", \
            "8.607, 9.224, 10.23, 12.17, 16.01", \
            "10.15, 10.86, 12.01, 14.21, 18.37"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.69, 14.03, 16.35, 21.09, 30.55", \
            "12.3, 13.65, 15.9, 20.51, 29.77", \
            "12.86, 13.65, 15.35, 20.46, 29.53", \
            "20.19, 20.85, 22.03, 24.67, 31.05"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-19.31, -48.87, -98.09, -196.5, -393.1", \
            "-19.35, -48.87, -98.06, -196.4, -393.1", \
            "-19.6, -49.07, -98.21, -196.5, -393.1", \
            "-19.7, -49.17, -98.31, -196.6, -393.2"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-19.34, -48.9, -98.13, -196.5, -393.2", \
            "-19.38, -48.9, -98.1, -196.5, -393.1", \
            "-19.64, -49.11, -98.25, -196.5, -393.2", \
            "-19.74, -49.22, -98.35, -196.6, -393.2"\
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
            "9.939, 10.3, 11.13, 13.13, 17.52", \
            "10.56, 10.88, 11.63, 13.46, 17.61", \
            "10.13, 10.62, 11.56, 13.63, 17.97", \
            "9.544, 10.22, 11.36, 13.63, 18.1"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "17.18, 18.19, 19.96, 23.76, 31.92", \
            "18.11, 19.06, 20.73, 24.33, 32.27", \
            "20.56, 21.2, 22.44, 25.53, 32.97", \
            "23.06, 23.94, 25.44, 28.65, 35.59"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.65, 11.59, 13.03, 15.58, 20.29", \
            "10.37, 11.02, 12.18, 14.75, 19.77", \
            "11.33, 12.02, 13.11, 15.18, 19.14", \
            "11.34, 12.17, 13.49, 15.94, 20.41"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.06, 13.47, 15.85, 20.66, 30", \
            "10.7, 12.2, 14.69, 19.62, 29.28", \
            "9.135, 10.11, 12.09, 17.65, 27.61", \
            "13.23, 14.18, 15.8, 19.15, 26.2"\
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "-26.33, -55.87, -105.1, -203.4, -400", \
            "-26, -55.55, -104.8, -203.2, -399.8", \
            "-25.83, -55.37, -104.6, -203, -399.7", \
            "-25.88, -55.4, -104.6, -203, -399.7"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-26.56, -56.1, -105.3, -203.6, -400.2", \
            "-26.23, -55.78, -105, -203.4, -400", \
            "-26.06, -55.6, -104.8, -203.2, -399.9", \
            "-26.11, -55.63, -104.8, -203.2, -399.9"\
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "8.308, 8.813, 9.733, 11.76, 16.1", \
            "9.161, 9.654, 10.51, 12.36, 16.46", \
            "9.557, 10.16, 11.16, 13.19, 17.39", \
            "10.62, 11.32, 12.46, 14.65, 18.87"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.44, 15.63, 17.66, 21.86, 30.63", \
            "14.75, 16.04, 18.12, 22.32, 30.92", \
            "17.39, 18.32, 19.99, 23.73, 31.82", \
            "23.09, 23.94, 25.47, 28.72, 35.51"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "6.051, 6.74, 8.165, 10.86, 15.59", \
            "7.12, 7.692, 8.585, 10.56, 15.44", \
            "8.616, 9.231, 10.23, 12.17, 16", \
            "10.16, 10.87, 12.02, 14.21, 18.37"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.68, 14.02, 16.35, 21.08, 30.54", \
            "12.3, 13.65, 15.9, 20.5, 29.75", \
            "12.86, 13.65, 15.35, 20.46, 29.52", \
            "20.18, 20.84, 22.03, 24.66, 31.04"\
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "-19.34, -48.9, -98.13, -196.5, -393.2", \
            "-19.38, -48.9, -98.1, -196.5, -393.1", \
            "-19.64, -49.11, -98.25, -196.5, -393.2", \
            "-19.74, -49.22, -98.35, -196.6, -393.2"\
          );
        }
        fall_power (energy_template) {
          values ( \
            "-19.31, -48.87, -98.09, -196.5, -393.1", \
            "-19.35, -48.87, -98.06, -196.4, -393.1", \
            "-19.6, -49.07, -98.21, -196.5, -393.1", \
            "-19.7, -49.17, -98.31, -196.6, -393.2"\
          );
        }
      }
    }
  }
}
