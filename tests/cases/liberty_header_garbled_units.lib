/* Units without a scale or a symbol, in the wrong form, with a zero scale, and nom_voltage given twice */
library (header_garbled_units) {
  delay_model : table_lookup;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    input_threshold_pct_rise : 99;
    slew_lower_threshold_pct_rise : 20;
    slew_derate_from_library : 0.7;
  }
  time_unit : "ns";
  voltage_unit ("1V");
  current_unit : "1";
  capacitive_load_unit (1);
  leakage_power_unit : "0nW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_voltage : 1.2;
  cell (plain_inv) {
    area : 1;
  }
}
