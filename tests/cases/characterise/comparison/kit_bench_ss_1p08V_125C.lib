library (kit_bench_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_voltage : 1.08;
  nom_temperature : 125;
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
    cell_leakage_power : 75;
    leakage_power () {
      value : 60;
      when : "!A";
    }
    leakage_power () {
      value : 90;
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
      capacitance : 0.0027;
      rise_capacitance : 0.0028;
      rise_capacitance_range (0.0027, 0.0029);
      fall_capacitance : 0.0026;
      fall_capacitance_range (0.0025, 0.0027);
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
            "0.03, 0.045, 0.06, 0.075, 0.09, 0.105, 0.12", \
            "0.18, 0.195, 0.21, 0.225, 0.24, 0.255, 0.27", \
            "0.33, 0.345, 0.36, 0.375, 0.39, 0.405, 0.42", \
            "0.48, 0.495, 0.51, 0.525, 0.54, 0.555, 0.57", \
            "0.63, 0.645, 0.66, 0.675, 0.69, 0.705, 0.72", \
            "0.78, 0.795, 0.81, 0.825, 0.84, 0.855, 0.87", \
            "0.93, 0.945, 0.96, 0.975, 0.99, 1.005, 1.02" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018, 0.036, 0.054, 0.072, 0.09, 0.108, 0.126", \
            "0.138, 0.156, 0.174, 0.192, 0.21, 0.228, 0.246", \
            "0.258, 0.276, 0.294, 0.312, 0.33, 0.348, 0.366", \
            "0.378, 0.396, 0.414, 0.432, 0.45, 0.468, 0.486", \
            "0.498, 0.516, 0.534, 0.552, 0.57, 0.588, 0.606", \
            "0.618, 0.636, 0.654, 0.672, 0.69, 0.708, 0.726", \
            "0.738, 0.756, 0.774, 0.792, 0.81, 0.828, 0.846" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027, 0.0405, 0.054, 0.0675, 0.081, 0.0945, 0.108", \
            "0.162, 0.1755, 0.189, 0.2025, 0.216, 0.2295, 0.243", \
            "0.297, 0.3105, 0.324, 0.3375, 0.351, 0.3645, 0.378", \
            "0.432, 0.4455, 0.459, 0.4725, 0.486, 0.4995, 0.513", \
            "0.567, 0.5805, 0.594, 0.6075, 0.621, 0.6345, 0.648", \
            "0.702, 0.7155, 0.729, 0.7425, 0.756, 0.7695, 0.783", \
            "0.837, 0.8505, 0.864, 0.8775, 0.891, 0.9045, 0.918" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015, 0.03, 0.045, 0.06, 0.075, 0.09, 0.105", \
            "0.12, 0.135, 0.15, 0.165, 0.18, 0.195, 0.21", \
            "0.225, 0.24, 0.255, 0.27, 0.285, 0.3, 0.315", \
            "0.33, 0.345, 0.36, 0.375, 0.39, 0.405, 0.42", \
            "0.435, 0.45, 0.465, 0.48, 0.495, 0.51, 0.525", \
            "0.54, 0.555, 0.57, 0.585, 0.6, 0.615, 0.63", \
            "0.645, 0.66, 0.675, 0.69, 0.705, 0.72, 0.735" \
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
            "0.0015, 0.0016, 0.0018, 0.0019, 0.0021, 0.0023, 0.0024", \
            "0.0019, 0.0021, 0.0023, 0.0024, 0.0025, 0.0027, 0.0029", \
            "0.0024, 0.0025, 0.0027, 0.0028, 0.003, 0.0032, 0.0033", \
            "0.0029, 0.003, 0.0032, 0.0033, 0.0034, 0.0036, 0.0037", \
            "0.0033, 0.0034, 0.0036, 0.0037, 0.0039, 0.004, 0.0042", \
            "0.0037, 0.0039, 0.004, 0.0042, 0.0043, 0.0045, 0.0046", \
            "0.0042, 0.0043, 0.0045, 0.0046, 0.0048, 0.0049, 0.0051" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0018, 0.0019, 0.0021, 0.0023, 0.0024, 0.0025, 0.0027", \
            "0.0022, 0.0024, 0.0025, 0.0027, 0.0028, 0.003, 0.0032", \
            "0.0027, 0.0029, 0.003, 0.0032, 0.0033, 0.0034, 0.0036", \
            "0.0032, 0.0033, 0.0034, 0.0036, 0.0037, 0.0039, 0.004", \
            "0.0036, 0.0037, 0.0039, 0.004, 0.0042, 0.0043, 0.0045", \
            "0.004, 0.0042, 0.0043, 0.0045, 0.0046, 0.0048, 0.0049", \
            "0.0045, 0.0046, 0.0048, 0.0049, 0.0051, 0.0053, 0.0054" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 705;
    leakage_power () {
      value : 600;
      when : "!CLK&!D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 630;
      when : "!CLK&!D&RESET_B&IQ";
    }
    leakage_power () {
      value : 660;
      when : "!CLK&D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 690;
      when : "!CLK&D&RESET_B&IQ";
    }
    leakage_power () {
      value : 720;
      when : "CLK&!D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 750;
      when : "CLK&!D&RESET_B&IQ";
    }
    leakage_power () {
      value : 780;
      when : "CLK&D&RESET_B&!IQ";
    }
    leakage_power () {
      value : 810;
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
            "0.15, 0.48, 1.08, 2.13" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.165, 0.495, 1.11, 2.205" \
          );
        }
      }
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.033, 0.036, 0.039, 0.045, 0.054, 0.072, 0.108" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.018, 0.021, 0.024, 0.027, 0.033, 0.045, 0.069" \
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
            "0.12, 0.105, 0.09, 0.075", \
            "0.27, 0.255, 0.24, 0.225", \
            "0.495, 0.48, 0.465, 0.45", \
            "0.945, 0.93, 0.915, 0.9" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.15, 0.135, 0.12, 0.105", \
            "0.3, 0.285, 0.27, 0.255", \
            "0.525, 0.51, 0.495, 0.48", \
            "0.975, 0.96, 0.945, 0.93" \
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
            "-0.045, -0.033, -0.021, -0.009", \
            "-0.075, -0.063, -0.051, -0.039", \
            "-0.105, -0.093, -0.081, -0.069", \
            "-0.135, -0.123, -0.111, -0.099" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0675, -0.0555, -0.0435, -0.0315", \
            "-0.0975, -0.0855, -0.0735, -0.0615", \
            "-0.1275, -0.1155, -0.1035, -0.0915", \
            "-0.1575, -0.1455, -0.1335, -0.1215" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0015, 0.0018, 0.0021, 0.0024, 0.0027, 0.003, 0.0033" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0018, 0.0021, 0.0024, 0.0027, 0.003, 0.0033, 0.0036" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : "VDD";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0015, 0.0018, 0.0021, 0.0024, 0.0027, 0.003, 0.0033" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0018, 0.0021, 0.0024, 0.0027, 0.003, 0.0033, 0.0036" \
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
            "0.225, 0.2265, 0.228, 0.2295, 0.231, 0.2325, 0.234", \
            "0.24, 0.2415, 0.243, 0.2445, 0.246, 0.2475, 0.249", \
            "0.255, 0.2565, 0.258, 0.2595, 0.261, 0.2625, 0.264", \
            "0.27, 0.2715, 0.273, 0.2745, 0.276, 0.2775, 0.279", \
            "0.285, 0.2865, 0.288, 0.2895, 0.291, 0.2925, 0.294", \
            "0.3, 0.3015, 0.303, 0.3045, 0.306, 0.3075, 0.309", \
            "0.315, 0.3165, 0.318, 0.3195, 0.321, 0.3225, 0.324" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105, 0.108, 0.111, 0.114, 0.117, 0.12, 0.123", \
            "0.12, 0.123, 0.126, 0.129, 0.132, 0.135, 0.138", \
            "0.135, 0.138, 0.141, 0.144, 0.147, 0.15, 0.153", \
            "0.15, 0.153, 0.156, 0.159, 0.162, 0.165, 0.168", \
            "0.165, 0.168, 0.171, 0.174, 0.177, 0.18, 0.183", \
            "0.18, 0.183, 0.186, 0.189, 0.192, 0.195, 0.198", \
            "0.195, 0.198, 0.201, 0.204, 0.207, 0.21, 0.213" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.255, 0.2565, 0.258, 0.2595, 0.261, 0.2625, 0.264", \
            "0.27, 0.2715, 0.273, 0.2745, 0.276, 0.2775, 0.279", \
            "0.285, 0.2865, 0.288, 0.2895, 0.291, 0.2925, 0.294", \
            "0.3, 0.3015, 0.303, 0.3045, 0.306, 0.3075, 0.309", \
            "0.315, 0.3165, 0.318, 0.3195, 0.321, 0.3225, 0.324", \
            "0.33, 0.3315, 0.333, 0.3345, 0.336, 0.3375, 0.339", \
            "0.345, 0.3465, 0.348, 0.3495, 0.351, 0.3525, 0.354" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0975, 0.1005, 0.1035, 0.1065, 0.1095, 0.1125, 0.1155", \
            "0.1125, 0.1155, 0.1185, 0.1215, 0.1245, 0.1275, 0.1305", \
            "0.1275, 0.1305, 0.1335, 0.1365, 0.1395, 0.1425, 0.1455", \
            "0.1425, 0.1455, 0.1485, 0.1515, 0.1545, 0.1575, 0.1605", \
            "0.1575, 0.1605, 0.1635, 0.1665, 0.1695, 0.1725, 0.1755", \
            "0.1725, 0.1755, 0.1785, 0.1815, 0.1845, 0.1875, 0.1905", \
            "0.1875, 0.1905, 0.1935, 0.1965, 0.1995, 0.2025, 0.2055" \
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
            "0.006, 0.009, 0.012, 0.015, 0.018, 0.021, 0.024", \
            "0.0068, 0.0098, 0.0128, 0.0158, 0.0188, 0.0218, 0.0248", \
            "0.0075, 0.0105, 0.0135, 0.0165, 0.0195, 0.0225, 0.0255", \
            "0.0083, 0.0112, 0.0142, 0.0173, 0.0203, 0.0232, 0.0263", \
            "0.009, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.0098, 0.0128, 0.0158, 0.0188, 0.0218, 0.0248, 0.0278", \
            "0.0105, 0.0135, 0.0165, 0.0195, 0.0225, 0.0255, 0.0285" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075, 0.0105, 0.0135, 0.0165, 0.0195, 0.0225, 0.0255", \
            "0.0083, 0.0112, 0.0142, 0.0173, 0.0203, 0.0232, 0.0263", \
            "0.009, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.0098, 0.0128, 0.0158, 0.0188, 0.0218, 0.0248, 0.0278", \
            "0.0105, 0.0135, 0.0165, 0.0195, 0.0225, 0.0255, 0.0285", \
            "0.0112, 0.0142, 0.0173, 0.0203, 0.0232, 0.0263, 0.0292", \
            "0.012, 0.015, 0.018, 0.021, 0.024, 0.027, 0.03" \
          );
        }
      }
    }
  }
}
