/* shoal_typ_1p20V_25C: the flop's Liberty made by hand for tests/seq_check.test.
 * It is the writer's text of tests/cases/seq_dfrbp_hand.tcl with made-up constraint values,
 * each table curved rather than flat and its four corners all different.
 */
library (shoal_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (shoal_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : shoal_typ_1p20V_25C;
  lu_table_template (delay_template_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.03");
    index_2 ("0.002, 0.006");
  }
  lu_table_template (constraint_template_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04");
    index_2 ("0.015, 0.03, 0.06");
  }
  lu_table_template (constraint_template_2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.08");
    index_2 ("0.015, 0.03, 0.06");
  }
  lu_table_template (mpw_template_1) {
    variable_1 : related_pin_transition;
    index_1 ("0.015, 0.03, 0.06");
  }
  lu_table_template (mpw_template_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.08");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.015, 0.03");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("0.015, 0.03");
    index_2 ("0, 1");
    values ( \
      "0, 0.025", \
      "0, 0.05" \
    );
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.101, 0.102", \
            "0.103, 0.104" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.105, 0.106", \
            "0.107, 0.108" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.111, 0.112", \
            "0.113, 0.114" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.115, 0.116", \
            "0.117, 0.118" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.121, 0.122", \
            "0.123, 0.124" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.125, 0.126", \
            "0.127, 0.128" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.31;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.131, 0.132", \
            "0.133, 0.134" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.135, 0.136", \
            "0.137, 0.138" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.141, 0.142", \
            "0.143, 0.144" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.145, 0.146", \
            "0.147, 0.148" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.151, 0.152", \
            "0.153, 0.154" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.015, 0.03");
          index_2 ("0.002, 0.006");
          values ( \
            "0.155, 0.156", \
            "0.157, 0.158" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00275;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0026;
      max_transition : 2.51;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template_1) {
          index_1 ("0.015, 0.03, 0.06");
          values ("0.061, 0.064, 0.07");
        }
        fall_constraint (mpw_template_1) {
          index_1 ("0.015, 0.03, 0.06");
          values ("0.071, 0.075, 0.083");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00155;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0017;
      max_transition : 2.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        rise_constraint (constraint_template_1) {
          index_1 ("0.01, 0.04");
          index_2 ("0.015, 0.03, 0.06");
          values ( \
            "0.021, 0.023, 0.028", \
            "0.026, 0.031, 0.044" \
          );
        }
        fall_constraint (constraint_template_1) {
          index_1 ("0.01, 0.04");
          index_2 ("0.015, 0.03, 0.06");
          values ( \
            "0.031, 0.034, 0.04", \
            "0.037, 0.043, 0.058" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        rise_constraint (constraint_template_1) {
          index_1 ("0.01, 0.04");
          index_2 ("0.015, 0.03, 0.06");
          values ( \
            "-0.011, -0.013, -0.018", \
            "-0.015, -0.02, -0.031" \
          );
        }
        fall_constraint (constraint_template_1) {
          index_1 ("0.01, 0.04");
          index_2 ("0.015, 0.03, 0.06");
          values ( \
            "-0.001, -0.003, -0.008", \
            "0.004, 0.007, 0.015" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00515;
      rise_capacitance : 0.0052;
      fall_capacitance : 0.0051;
      max_transition : 2.53;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.015, 0.03, 0.06");
          values ( \
            "0.041, 0.044, 0.05", \
            "0.047, 0.055, 0.071" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.015, 0.03, 0.06");
          values ( \
            "-0.051, -0.053, -0.058", \
            "-0.056, -0.061, -0.073" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_template_2) {
          index_1 ("0.02, 0.08");
          values ("0.081, 0.089");
        }
      }
    }
  }
}
