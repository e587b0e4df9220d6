library (specify) {
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (ku_nand2_x1) {
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.041, 0.042, 0.043", "0.051, 0.052, 0.053", "0.061, 0.062, 0.063");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.141, 0.142, 0.143", "0.151, 0.152, 0.153", "0.161, 0.162, 0.163");
        }
      }
    }
  }
}
