/* constraint_cells.lib    DIV23 and TFF_R constraints and pulse widths as the bench reads them */

library (constraint_cells) {
  time_unit : "1ns";
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
  }
  cell (DIV23) {
    pin (CLK) { direction : input; clock : true; max_transition : 0.128; }
    pin (MC) {
      direction : input;
      max_transition : 0.03;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("-0.0404609"); }
        fall_constraint (scalar) { values ("-0.0542348"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.0559059"); }
        fall_constraint (scalar) { values ("0.0745412"); }
      }
    }
  }
  cell (TFF_R) {
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) { index_1 ("0.01, 0.1, 0.5"); values ("0.1, 0.15, 0.35"); }
        fall_constraint (width_3) { index_1 ("0.01, 0.1, 0.5"); values ("0.12, 0.18, 0.4"); }
      }
    }
    pin (RN) {
      direction : input;
      max_transition : 0.5;
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.2136"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) { values ("0.0349412"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) { values ("-0.0223826"); }
      }
    }
  }
}
