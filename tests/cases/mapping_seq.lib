/* mapping_seq: a hand-written Liberty for the mapping tests; its values are made up.
 * It holds a buffer because ABC's mapper stops with "ABC failed with status B" without one.
 */
library (mapping_seq) {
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
  operating_conditions (mapping_seq) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : mapping_seq;
  lu_table_template (delay_template_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (constraint_template_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 1");
    index_2 ("0.01, 1");
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.1, 0.5");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.5", "0.2, 0.6");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.3", "0.1, 0.4");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.4", "0.2, 0.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 1;
    }
  }
  cell (sg13g2_buf_1) {
    area : 7;
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.1, 0.5");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.5", "0.2, 0.6");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.3", "0.1, 0.4");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.4", "0.2, 0.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 1;
    }
  }
  cell (sg13g2_nand2_2) {
    area : 10;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.3", "0.1, 0.4");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.2, 0.5");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.3", "0.1, 0.4");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.2, 0.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.3", "0.1, 0.4");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.2, 0.5");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.3", "0.1, 0.4");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.2, 0.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      max_transition : 1;
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 8;
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.5", "0.2, 0.6");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.6", "0.3, 0.7");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.4", "0.2, 0.5");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.5", "0.3, 0.6");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 0.5", "0.2, 0.6");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.6", "0.3, 0.7");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.4", "0.2, 0.5");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.5", "0.3, 0.6");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.5", "0.2, 0.6");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.6", "0.3, 0.7");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.4", "0.2, 0.5");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.5", "0.3, 0.6");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 1;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 1;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 1;
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 50;
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.5", "0.3, 0.6");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.03, 0.4");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.4", "0.3, 0.5");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.3", "0.03, 0.3");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.5", "0.4, 0.6");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.3", "0.03, 0.3");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.25, 0.55", "0.35, 0.65");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.03, 0.4");
        }
        cell_fall (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.25, 0.45", "0.35, 0.55");
        }
        fall_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.3", "0.03, 0.3");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.35, 0.55", "0.45, 0.65");
        }
        rise_transition (delay_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", "0.03, 0.4");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 1;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("0.1, 0.05", "0.3, 0.25");
        }
        fall_constraint (constraint_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("0.15, 0.1", "0.35, 0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("-0.05, 0", "-0.2, -0.1");
        }
        fall_constraint (constraint_template_1) {
          index_1 ("0.01, 1");
          index_2 ("0.01, 1");
          values ("-0.03, 0.02", "-0.15, -0.05");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 1;
    }
  }
}
