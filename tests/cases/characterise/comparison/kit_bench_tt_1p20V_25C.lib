library (kit_bench_tt_1p20V_25C) {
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 50;
    leakage_power () {
      value : 40;
      when : "!A";
    }
    leakage_power () {
      value : 60;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      rise_capacitance_range (0.0028, 0.003);
      fall_capacitance : 0.0027;
      fall_capacitance_range (0.0026, 0.0028);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18", \
            "0.22, 0.23, 0.24, 0.25, 0.26, 0.27, 0.28", \
            "0.32, 0.33, 0.34, 0.35, 0.36, 0.37, 0.38", \
            "0.42, 0.43, 0.44, 0.45, 0.46, 0.47, 0.48", \
            "0.52, 0.53, 0.54, 0.55, 0.56, 0.57, 0.58", \
            "0.62, 0.63, 0.64, 0.65, 0.66, 0.67, 0.68" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012, 0.024, 0.036, 0.048, 0.06, 0.072, 0.084", \
            "0.092, 0.104, 0.116, 0.128, 0.14, 0.152, 0.164", \
            "0.172, 0.184, 0.196, 0.208, 0.22, 0.232, 0.244", \
            "0.252, 0.264, 0.276, 0.288, 0.3, 0.312, 0.324", \
            "0.332, 0.344, 0.356, 0.368, 0.38, 0.392, 0.404", \
            "0.412, 0.424, 0.436, 0.448, 0.46, 0.472, 0.484", \
            "0.492, 0.504, 0.516, 0.528, 0.54, 0.552, 0.564" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018, 0.027, 0.036, 0.045, 0.054, 0.063, 0.072", \
            "0.108, 0.117, 0.126, 0.135, 0.144, 0.153, 0.162", \
            "0.198, 0.207, 0.216, 0.225, 0.234, 0.243, 0.252", \
            "0.288, 0.297, 0.306, 0.315, 0.324, 0.333, 0.342", \
            "0.378, 0.387, 0.396, 0.405, 0.414, 0.423, 0.432", \
            "0.468, 0.477, 0.486, 0.495, 0.504, 0.513, 0.522", \
            "0.558, 0.567, 0.576, 0.585, 0.594, 0.603, 0.612" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07", \
            "0.08, 0.09, 0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.21", \
            "0.22, 0.23, 0.24, 0.25, 0.26, 0.27, 0.28", \
            "0.29, 0.3, 0.31, 0.32, 0.33, 0.34, 0.35", \
            "0.36, 0.37, 0.38, 0.39, 0.4, 0.41, 0.42", \
            "0.43, 0.44, 0.45, 0.46, 0.47, 0.48, 0.49" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.001, 0.0011, 0.0012, 0.0013, 0.0014, 0.0015, 0.0016", \
            "0.0013, 0.0014, 0.0015, 0.0016, 0.0017, 0.0018, 0.0019", \
            "0.0016, 0.0017, 0.0018, 0.0019, 0.002, 0.0021, 0.0022", \
            "0.0019, 0.002, 0.0021, 0.0022, 0.0023, 0.0024, 0.0025", \
            "0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027, 0.0028", \
            "0.0025, 0.0026, 0.0027, 0.0028, 0.0029, 0.003, 0.0031", \
            "0.0028, 0.0029, 0.003, 0.0031, 0.0032, 0.0033, 0.0034" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0012, 0.0013, 0.0014, 0.0015, 0.0016, 0.0017, 0.0018", \
            "0.0015, 0.0016, 0.0017, 0.0018, 0.0019, 0.002, 0.0021", \
            "0.0018, 0.0019, 0.002, 0.0021, 0.0022, 0.0023, 0.0024", \
            "0.0021, 0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027", \
            "0.0024, 0.0025, 0.0026, 0.0027, 0.0028, 0.0029, 0.003", \
            "0.0027, 0.0028, 0.0029, 0.003, 0.0031, 0.0032, 0.0033", \
            "0.003, 0.0031, 0.0032, 0.0033, 0.0034, 0.0035, 0.0036" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 470;
    leakage_power () {
      value : 400;
      when : "!CLK&!D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 420;
      when : "!CLK&!D&RESET_B&IQ";
    }
    leakage_power () {
      value : 440;
      when : "!CLK&D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 460;
      when : "!CLK&D&RESET_B&IQ";
    }
    leakage_power () {
      value : 480;
      when : "CLK&!D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 500;
      when : "CLK&!D&RESET_B&IQ";
    }
    leakage_power () {
      value : 520;
      when : "CLK&D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 540;
      when : "CLK&D&RESET_B&IQ";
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
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.003, 0.0032);
      fall_capacitance : 0.0029;
      fall_capacitance_range (0.0028, 0.003);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.32, 0.72, 1.42" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11, 0.33, 0.74, 1.47" \
          );
        }
      }
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.022, 0.024, 0.026, 0.03, 0.036, 0.048, 0.072" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012, 0.014, 0.016, 0.018, 0.022, 0.03, 0.046" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0016;
      rise_capacitance : 0.0015;
      rise_capacitance_range (0.0014, 0.0016);
      fall_capacitance : 0.0017;
      fall_capacitance_range (0.0016, 0.0018);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.08, 0.07, 0.06, 0.05", \
            "0.18, 0.17, 0.16, 0.15", \
            "0.33, 0.32, 0.31, 0.3", \
            "0.63, 0.62, 0.61, 0.6" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.09, 0.08, 0.07", \
            "0.2, 0.19, 0.18, 0.17", \
            "0.35, 0.34, 0.33, 0.32", \
            "0.65, 0.64, 0.63, 0.62" \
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
            "-0.03, -0.022, -0.014, -0.006", \
            "-0.05, -0.042, -0.034, -0.026", \
            "-0.07, -0.062, -0.054, -0.046", \
            "-0.09, -0.082, -0.074, -0.066" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.045, -0.037, -0.029, -0.021", \
            "-0.065, -0.057, -0.049, -0.041", \
            "-0.085, -0.077, -0.069, -0.061", \
            "-0.105, -0.097, -0.089, -0.081" \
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
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      rise_capacitance_range (0.0014, 0.0016);
      fall_capacitance : 0.0015;
      fall_capacitance_range (0.0014, 0.0016);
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
            "0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
            "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
            "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
            "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07, 0.072, 0.074, 0.076, 0.078, 0.08, 0.082", \
            "0.08, 0.082, 0.084, 0.086, 0.088, 0.09, 0.092", \
            "0.09, 0.092, 0.094, 0.096, 0.098, 0.1, 0.102", \
            "0.1, 0.102, 0.104, 0.106, 0.108, 0.11, 0.112", \
            "0.11, 0.112, 0.114, 0.116, 0.118, 0.12, 0.122", \
            "0.12, 0.122, 0.124, 0.126, 0.128, 0.13, 0.132", \
            "0.13, 0.132, 0.134, 0.136, 0.138, 0.14, 0.142" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
            "0.18, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
            "0.19, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
            "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065, 0.067, 0.069, 0.071, 0.073, 0.075, 0.077", \
            "0.075, 0.077, 0.079, 0.081, 0.083, 0.085, 0.087", \
            "0.085, 0.087, 0.089, 0.091, 0.093, 0.095, 0.097", \
            "0.095, 0.097, 0.099, 0.101, 0.103, 0.105, 0.107", \
            "0.105, 0.107, 0.109, 0.111, 0.113, 0.115, 0.117", \
            "0.115, 0.117, 0.119, 0.121, 0.123, 0.125, 0.127", \
            "0.125, 0.127, 0.129, 0.131, 0.133, 0.135, 0.137" \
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
