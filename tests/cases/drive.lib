/* drive.lib    two cells for the drive table tests, written by hand */
library (case_typ) {
  capacitive_load_unit (1, pf);
  cell (DRV) {
    area : 10;
    pin (Y) {
      direction : output;
      max_capacitance : 0.0256;
    }
  }
  cell (FLOP) {
    area : 10;
    pin (CLK) {
      direction : input;
      capacitance : 0.0102;
      rise_capacitance : 0.0105;
      fall_capacitance : 0.0099;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.0512;
    }
  }
}
