library (truncated) {
  time_unit : "1ns";
  cell (INV_X1) {
    area : 7.2576;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.003, 0.006");
          values ( \
            "0.040, 0.041", \
