/* liberty_pincaps_ok.lib -- every input pin sound.
 * A small Liberty library for tests/liberty.test in the kit's units, pF and ns: three
 * input pins, one of them without max_transition, and two output pins. */
library (liberty_pincaps_ok) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (sg13g2_test_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.003;
      fall_capacitance : 0.004;
      max_transition : 1.44;
    }
  }
  cell (sg13g2_test_2) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00255;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0026;
      max_transition : 2;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00275;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0028;
    }
  }
}
