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
            "10.4, 10.71, 11.48, 13.42, 17.78", \
            "12.25, 12.47, 13.06, 14.7, 18.75", \
            "12.86, 13.28, 14.1, 16, 20.11", \
            "13.23, 13.92, 15.05, 17.28, 21.72"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "16.95, 18, 19.78, 23.62, 31.79", \
            "17.1, 18.22, 20.07, 23.85, 31.88", \
            "17.66, 18.59, 20.25, 23.94, 32.04", \
            "16.94, 18.33, 20.57, 24.87, 32.87"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.4, 11.34, 12.78, 15.38, 20.12", \
            "10.06, 10.7, 11.8, 14.35, 19.43", \
            "11.03, 11.72, 12.81, 14.88, 18.86", \
            "11.23, 12.06, 13.39, 15.85, 20.34"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.88, 13.31, 15.71, 20.55, 29.92", \
            "10.37, 11.95, 14.47, 19.43, 29.12", \
            "9.23, 10.2, 12.04, 17.51, 27.48", \
            "13.32, 14.27, 15.87, 19.17, 26.13"\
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
            "8.864, 9.354, 10.25, 12.23, 16.51", \
            "10.39, 10.85, 11.66, 13.48, 17.57", \
            "11.19, 11.83, 12.87, 14.96, 19.12", \
            "13.77, 14.44, 15.53, 17.68, 21.9"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "13.56, 15, 17.24, 21.64, 30.51", \
            "13.58, 15.06, 17.41, 21.87, 30.67", \
            "15.59, 16.65, 18.58, 22.7, 31.22", \
            "19.55, 20.57, 22.34, 26.05, 33.37"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.575, 6.277, 7.553, 10.34, 15.16", \
            "6.732, 7.296, 8.218, 10.12, 15", \
            "8.825, 9.402, 10.36, 12.27, 16.1", \
            "12.09, 12.7, 13.71, 15.72, 19.7"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.45, 13.81, 16.16, 20.92, 30.42", \
            "12.06, 13.48, 15.79, 20.41, 29.69", \
            "12.12, 12.98, 14.81, 20.14, 29.37", \
            "16.72, 17.57, 19.05, 22.18, 29.53"\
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
            "10.42, 10.73, 11.49, 13.43, 17.78", \
            "12.28, 12.5, 13.09, 14.72, 18.77", \
            "12.9, 13.32, 14.13, 16.01, 20.13", \
            "13.33, 14.02, 15.14, 17.37, 21.8"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "17.08, 18.13, 19.9, 23.73, 31.88", \
            "17.13, 18.26, 20.11, 23.9, 31.95", \
            "17.58, 18.52, 20.19, 23.91, 32.03", \
            "16.92, 18.3, 20.52, 24.78, 32.83"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.41, 11.34, 12.79, 15.38, 20.12", \
            "10.05, 10.7, 11.8, 14.35, 19.42", \
            "10.99, 11.69, 12.78, 14.86, 18.85", \
            "11.17, 12, 13.33, 15.79, 20.28"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.94, 13.38, 15.78, 20.62, 29.99", \
            "10.45, 12.02, 14.55, 19.51, 29.2", \
            "9.356, 10.32, 12.17, 17.66, 27.6", \
            "13.4, 14.35, 15.97, 19.29, 26.29"\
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
            "8.816, 9.307, 10.2, 12.18, 16.45", \
            "10.23, 10.69, 11.51, 13.32, 17.4", \
            "10.82, 11.47, 12.51, 14.6, 18.79", \
            "13.15, 13.81, 14.9, 17.03, 21.25"\
          );
        }
        rise_transition (delay_template) {
          values ( \
            "13.58, 15.02, 17.28, 21.68, 30.56", \
            "13.61, 15.11, 17.45, 21.92, 30.73", \
            "15.64, 16.68, 18.6, 22.72, 31.26", \
            "19.26, 20.3, 22.09, 25.86, 33.29"\
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.726, 6.45, 7.784, 10.55, 15.34", \
            "6.942, 7.516, 8.429, 10.39, 15.29", \
            "9.197, 9.767, 10.73, 12.64, 16.47", \
            "12.72, 13.33, 14.35, 16.37, 20.37"\
          );
        }
        fall_transition (delay_template) {
          values ( \
            "12.48, 13.85, 16.21, 20.96, 30.45", \
            "12.23, 13.62, 15.87, 20.47, 29.72", \
            "12.24, 13.09, 15.16, 20.34, 29.48", \
            "17.08, 17.92, 19.38, 22.46, 29.94"\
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
