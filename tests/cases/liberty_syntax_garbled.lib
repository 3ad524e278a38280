/* A header with a simple attribute that does not end with a semicolon */
library (syntax_garbled) {
  time_unit : "1ns";
  input_threshold_pct_rise : 50
  input_threshold_pct_fall : 50;
}
