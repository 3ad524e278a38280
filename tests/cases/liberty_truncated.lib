/* A library that ends inside a cell's timing group */
library (truncated) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  cell (cut_inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
