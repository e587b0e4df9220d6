library (garbled) {
  time_unit : "1ns";
  cell (ku_inv_x1) {
    area : 5.4432
    pin (A) {
      direction : input;
    }
  }
}
