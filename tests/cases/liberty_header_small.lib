/* A header whose eight thresholds all differ. The attributes inside
   operating_conditions and lu_table_template, and those after the first cell,
   are not part of the library-level header. */
library ("header_small") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : 10ps;
  voltage_unit : "1V";
  current_unit : "100uA";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1ohm";
  operating_conditions ("typical") {
    process : 1;
    temperature : -40;
    voltage : 0.9;
    input_threshold_pct_rise : 99;
    slew_upper_threshold_pct_fall : 98;
    nom_voltage : 5;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    slew_derate_from_library : 0.25;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  /* thresholds */
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55.5;
  output_threshold_pct_rise : 47;
  output_threshold_pct_fall : "53";
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 15;
  slew_upper_threshold_pct_rise : 85;
  slew_upper_threshold_pct_fall \
      : 90 ;
  slew_derate_from_library : 0.5;
  nom_process : 1.1;
  nom_temperature : -40;
  nom_voltage : 0.9;
  cell (small_inv) {
    area : 1;
    pin (Y) {
      direction : output;
    }
  }
  input_threshold_pct_rise : 30;
  nom_voltage : 3.3;
  cell (small_buf) {
    area : 2;
  }
}
