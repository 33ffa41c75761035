/* scalar_tables.lib    constraint and pulse-width tables for the reader tests */

library (scalar_case) {
  time_unit : "1ns";
  lu_table_template (slope_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.03, 0.08");
  }
  cell (TFF_T) {
    area : 45.0;
    ff (IQ, IQN) {
      next_state : "IQN";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.0941");
        }
        fall_constraint (slope_3) {
          values ("0.0932, 0.0951, 0.1013");
        }
      }
    }
    pin (RN) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.0338");
        }
      }
    }
  }
}
