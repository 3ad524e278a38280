/* Timing tables whose least and greatest index values sit on different tables.
   Power and constraint tables span far wider and must not count. */
library (spans_small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5");
    index_2 ("0.004, 0.04");
  }
  lu_table_template ("load_first") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.003, 0.03");
    index_2 ("0.07, 0.7");
  }
  lu_table_template (no_index) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (transition_only) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.001, 9.0");
    index_2 ("0.001, 9.0");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.001, 9.0");
    index_2 ("0.00001, 9.0");
  }
  cell (span_ab_2) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.2, 0.4"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.2, 0.4"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.2, 0.4"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.2, 0.4"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
      }
    }
  }
  /* least values on the first tables, greatest on the last */
  cell (span_ab) {
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (power_2x2) { index_1 ("0.001, 9.0"); index_2 ("0.00001, 9.0"); values ("1, 2", "3, 4"); }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.011, 0.2, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.0012, 0.03"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.001, 9.0"); index_2 ("0.001, 9.0"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.077"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 1.23"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
  }
  /* greatest values on the first tables, least on the last */
  cell ("span_ba") {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        fall_transition (delay_2x2) { index_1 ("0.02, 1.24"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_rise (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.078"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.001, 9.0"); index_2 ("0.001, 9.0"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "B";
        fall_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.0013, 0.03"); values ("1, 2", "3, 4"); }
        cell_rise (delay_2x2) { index_1 ("0.012, 0.2"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (power_2x2) { index_1 ("0.001, 9.0"); index_2 ("0.00001, 9.0"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_template) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.6"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_load_first) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_first) { index_1 ("0.002, 0.02"); index_2 ("0.06, 0.6"); values ("1, 2", "3, 4"); }
        cell_fall (load_first) { values ("1, 2", "3, 4"); }
        rise_transition (load_first) { values ("1, 2", "3, 4"); }
        fall_transition (load_first) { values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_missing_template) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (missing_3x3) { values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_empty_template) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (no_index) { index_1 ("0.02, 0.4"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_one_dim) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        rise_transition (transition_only) { index_1 ("0.01, 0.1"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_garbled) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.01, fast, 0.3"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
  }
  cell (span_no_transition) {
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (power_2x2) { index_1 ("0.001, 9.0"); index_2 ("0.00001, 9.0"); values ("1, 2", "3, 4"); }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
        cell_fall (delay_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.005, 0.05"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
