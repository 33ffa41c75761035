/* constraint_garbled.lib    a constraint table short of one value */

library (constraint_garbled) {
  time_unit : "1ns";
  lu_table_template (related_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.05");
  }
  cell (DIV_T) {
    pin (MC) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (related_first) { values ("0.010, 0.020", "0.040"); }
      }
    }
  }
}
