library ("unclosed") {
  time_unit : "1ns";
  cell ("open_cell") {
    area : 1;
    pin (A) {
      direction : input;
    }
