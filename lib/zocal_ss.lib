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
            "10.6, 11.53, 12.96, 15.52, 20.23", \
            "10.35, 10.99, 12.14, 14.7, 19.71", \
            "11.33, 12.02, 13.1, 15.15, 19.11", \
            "11.4, 12.23, 13.55, 15.99, 20.45"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.98, 13.39, 15.76, 20.58, 29.92", \
            "10.59, 12.1, 14.59, 19.52, 29.18", \
            "9.019, 10.01, 11.95, 17.5, 27.48", \
            "13.15, 14.1, 15.71, 19.03, 26.05"\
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
            "-26.37, -55.91, -105.1, -203.4, -400.1", \
            "-26.05, -55.6, -104.8, -203.2, -399.9", \
            "-25.88, -55.42, -104.6, -203, -399.7", \
            "-25.93, -55.45, -104.6, -203, -399.7"\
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
            "5.864, 6.552, 7.921, 10.65, 15.41", \
            "6.887, 7.451, 8.353, 10.26, 15.11", \
            "8.121, 8.733, 9.734, 11.68, 15.51", \
            "9.167, 9.874, 11.02, 13.22, 17.38"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.64, 13.98, 16.31, 21.04, 30.52", \
            "12.12, 13.52, 15.81, 20.44, 29.71", \
            "12.87, 13.66, 15.21, 20.29, 29.43", \
            "20.18, 20.84, 22.02, 24.66, 30.87"\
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
            "-19.12, -48.68, -97.9, -196.3, -392.9", \
            "-19.17, -48.69, -97.88, -196.2, -392.9", \
            "-19.43, -48.9, -98.03, -196.3, -392.9", \
            "-19.52, -48.99, -98.13, -196.4, -393"\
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
            "9.937, 10.3, 11.13, 13.13, 17.53", \
            "10.57, 10.89, 11.64, 13.48, 17.63", \
            "10.17, 10.67, 11.61, 13.68, 18.01", \
            "9.648, 10.33, 11.47, 13.74, 18.21"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "17.18, 18.19, 19.96, 23.76, 31.92", \
            "18.12, 19.06, 20.73, 24.33, 32.26", \
            "20.55, 21.18, 22.43, 25.52, 32.96", \
            "23.05, 23.92, 25.43, 28.64, 35.58"\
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
            "-26.37, -55.91, -105.1, -203.4, -400.1", \
            "-26.05, -55.6, -104.8, -203.2, -399.9", \
            "-25.88, -55.42, -104.6, -203, -399.7", \
            "-25.93, -55.45, -104.6, -203, -399.7"\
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
            "8.234, 8.733, 9.65, 11.68, 16.01", \
            "8.936, 9.435, 10.3, 12.15, 16.24", \
            "9.044, 9.643, 10.65, 12.68, 16.91", \
            "9.613, 10.31, 11.45, 13.63, 17.85"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "14.38, 15.58, 17.61, 21.83, 30.6", \
            "14.72, 16.03, 18.11, 22.31, 30.92", \
            "17.52, 18.41, 20.06, 23.75, 31.82", \
            "23.09, 23.94, 25.46, 28.71, 35.56"\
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
            "-19.12, -48.68, -97.9, -196.3, -392.9", \
            "-19.17, -48.69, -97.88, -196.2, -392.9", \
            "-19.43, -48.9, -98.03, -196.3, -392.9", \
            "-19.52, -48.99, -98.13, -196.4, -393"\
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
