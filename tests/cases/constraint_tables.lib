/* constraint_tables.lib    constraint tables for the constraint bench tests */

library (constraint_case) {
  time_unit : "1ns";
  lu_table_template (related_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (constrained_first) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (related_only) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1");
  }
  lu_table_template (with_load) {
    variable_1 : related_pin_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (DIV_T) {
    pin (CLK) { direction : input; clock : true; max_transition : 0.1; }
    pin (MC) {
      direction : input;
      max_transition : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("-0.0404609"); }
        fall_constraint (related_first) { values ("0.010, 0.020", "0.040, 0.080"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constrained_first) { values ("0.010, 0.040", "0.020, 0.080"); }
        fall_constraint (with_load) { values ("0.010, 0.020", "0.040, 0.080"); }
      }
    }
  }
  cell (FLOP_T) {
    pin (RN) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (related_only) { values ("0.030, 0.060"); }
      }
    }
  }
}
