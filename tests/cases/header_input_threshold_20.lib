/* header_input_threshold_20.lib -- input_threshold_pct_rise 20, on the lower rise slew threshold: accepted.
 * A small Liberty library for tests/kit.test: the nine threshold attributes of the
 * header as in the kit's typ_1p20V_25C header, but for the change named above. */
library (header_ok) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 20;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_test_1) {
    area : 1;
  }
}
