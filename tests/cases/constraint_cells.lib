/* constraint_cells.lib    DIV23 and TFF_R constraints as the bench reads them */

library (constraint_cells) {
  time_unit : "1ns";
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
    pin (CLK) { direction : input; clock : true; max_transition : 0.5; }
    pin (RN) {
      direction : input;
      max_transition : 0.5;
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
