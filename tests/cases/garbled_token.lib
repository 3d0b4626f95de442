library ("bad_token") {
  time_unit : "1ns";
  cell ("cell_a") {
    area : 1;
    pin (A) {
      direction : input ;
      capacitance : 0.001 0.002;
    }
  }
}
