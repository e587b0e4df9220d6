library (ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (ku_dicedff_x1) {
    area : 30.24;
    cell_leakage_power : 135;
    leakage_power () {
      value : 100;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 110;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 120;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 130;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 140;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 150;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 160;
      when : "CLK&D&!IQ";
    }
    leakage_power () {
      value : 170;
      when : "CLK&D&IQ";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      rise_capacitance_range (0.0021, 0.0023);
      fall_capacitance : 0.002;
      fall_capacitance_range (0.0019, 0.0021);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.08, 0.3, 0.7, 1.4" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09, 0.31, 0.72, 1.45" \
          );
        }
      }
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.011, 0.012, 0.013, 0.015, 0.018, 0.024, 0.036" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.006, 0.007, 0.008, 0.009, 0.011, 0.015, 0.023" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0012;
      rise_capacitance : 0.0011;
      rise_capacitance_range (0.001, 0.0012);
      fall_capacitance : 0.0013;
      fall_capacitance_range (0.0012, 0.0014);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.05, 0.04, 0.03, 0.02", \
            "0.15, 0.14, 0.13, 0.12", \
            "0.3, 0.29, 0.28, 0.27", \
            "0.6, 0.59, 0.58, 0.57" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.07, 0.06, 0.05, 0.04", \
            "0.17, 0.16, 0.15, 0.14", \
            "0.32, 0.31, 0.3, 0.29", \
            "0.62, 0.61, 0.6, 0.59" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02, -0.012, -0.004, 0.004", \
            "-0.04, -0.032, -0.024, -0.016", \
            "-0.06, -0.052, -0.044, -0.036", \
            "-0.08, -0.072, -0.064, -0.056" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.035, -0.027, -0.019, -0.011", \
            "-0.055, -0.047, -0.039, -0.031", \
            "-0.075, -0.067, -0.059, -0.051", \
            "-0.095, -0.087, -0.079, -0.071" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.001, 0.0012, 0.0014, 0.0016, 0.0018, 0.002, 0.0022" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0012, 0.0014, 0.0016, 0.0018, 0.002, 0.0022, 0.0024" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.001, 0.0012, 0.0014, 0.0016, 0.0018, 0.002, 0.0022" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0012, 0.0014, 0.0016, 0.0018, 0.002, 0.0022, 0.0024" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02, 0.022, 0.024, 0.026, 0.028, 0.03, 0.032", \
            "0.03, 0.032, 0.034, 0.036, 0.038, 0.04, 0.042", \
            "0.04, 0.042, 0.044, 0.046, 0.048, 0.05, 0.052", \
            "0.05, 0.052, 0.054, 0.056, 0.058, 0.06, 0.062", \
            "0.06, 0.062, 0.064, 0.066, 0.068, 0.07, 0.072", \
            "0.07, 0.072, 0.074, 0.076, 0.078, 0.08, 0.082", \
            "0.08, 0.082, 0.084, 0.086, 0.088, 0.09, 0.092" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
            "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015, 0.017, 0.019, 0.021, 0.023, 0.025, 0.027", \
            "0.025, 0.027, 0.029, 0.031, 0.033, 0.035, 0.037", \
            "0.035, 0.037, 0.039, 0.041, 0.043, 0.045, 0.047", \
            "0.045, 0.047, 0.049, 0.051, 0.053, 0.055, 0.057", \
            "0.055, 0.057, 0.059, 0.061, 0.063, 0.065, 0.067", \
            "0.065, 0.067, 0.069, 0.071, 0.073, 0.075, 0.077", \
            "0.075, 0.077, 0.079, 0.081, 0.083, 0.085, 0.087" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.004, 0.006, 0.008, 0.01, 0.012, 0.014, 0.016", \
            "0.0045, 0.0065, 0.0085, 0.0105, 0.0125, 0.0145, 0.0165", \
            "0.005, 0.007, 0.009, 0.011, 0.013, 0.015, 0.017", \
            "0.0055, 0.0075, 0.0095, 0.0115, 0.0135, 0.0155, 0.0175", \
            "0.006, 0.008, 0.01, 0.012, 0.014, 0.016, 0.018", \
            "0.0065, 0.0085, 0.0105, 0.0125, 0.0145, 0.0165, 0.0185", \
            "0.007, 0.009, 0.011, 0.013, 0.015, 0.017, 0.019" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.005, 0.007, 0.009, 0.011, 0.013, 0.015, 0.017", \
            "0.0055, 0.0075, 0.0095, 0.0115, 0.0135, 0.0155, 0.0175", \
            "0.006, 0.008, 0.01, 0.012, 0.014, 0.016, 0.018", \
            "0.0065, 0.0085, 0.0105, 0.0125, 0.0145, 0.0165, 0.0185", \
            "0.007, 0.009, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.0075, 0.0095, 0.0115, 0.0135, 0.0155, 0.0175, 0.0195", \
            "0.008, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02" \
          );
        }
      }
    }
  }
}
