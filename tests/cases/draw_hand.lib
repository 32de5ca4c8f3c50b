/* draw_hand: a hand Liberty of one arc for tests/draw.test; not a characterised library.
 * Left out: sg13g2_inv_1, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1, each with its misses in the report of this run
 * Each table is the A1&!S cell_fall table shifted by 0.001 ns per step of file order between
 * the two, down before it and up after it, so that the tables differ and so do the corners of each.
 */
library (draw_hand) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (sg13g2_mux2_1) {
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&!S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        cell_rise (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.005, 0.017, 0.131", \
            "0.025, 0.041, 0.157", \
            "0.103, 0.125, 0.257" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.006, 0.018, 0.132", \
            "0.026, 0.042, 0.158", \
            "0.104, 0.126, 0.258" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.007, 0.019, 0.133", \
            "0.027, 0.043, 0.159", \
            "0.105, 0.127, 0.259" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.008, 0.020, 0.134", \
            "0.028, 0.044, 0.160", \
            "0.106, 0.128, 0.260" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A1&!S";
        sdf_cond : "A1 == 1'b1 && S == 1'b0";
        cell_rise (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.009, 0.021, 0.135", \
            "0.029, 0.045, 0.161", \
            "0.107, 0.129, 0.261" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.010, 0.022, 0.136", \
            "0.030, 0.046, 0.162", \
            "0.108, 0.130, 0.262" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.011, 0.023, 0.137", \
            "0.031, 0.047, 0.163", \
            "0.109, 0.131, 0.263" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.012, 0.024, 0.138", \
            "0.032, 0.048, 0.164", \
            "0.110, 0.132, 0.264" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.013, 0.025, 0.139", \
            "0.033, 0.049, 0.165", \
            "0.111, 0.133, 0.265" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.014, 0.026, 0.140", \
            "0.034, 0.050, 0.166", \
            "0.112, 0.134, 0.266" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.015, 0.027, 0.141", \
            "0.035, 0.051, 0.167", \
            "0.113, 0.135, 0.267" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.016, 0.028, 0.142", \
            "0.036, 0.052, 0.168", \
            "0.114, 0.136, 0.268" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0015;
    }
  }
}
