library (unbalanced) {
  time_unit : "1ns";
  cell (INV_X1) {
    area : 7.2576;
    pin (A) { direction : input; capacitance : 0.003; } }
  }
  cell (TAP) {
    area : 4.8384;
  }
}
