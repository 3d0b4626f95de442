library ("statetable_cases") {
  cell ("statetable_flop") {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      state_function : "S";
    }
    pin (S) {
      direction : internal;
      internal_node : "S";
    }
    statetable ("CLK D RESET_B", "S") {
      table : "R L H : - : L, \
               R H H : - : H, \
               ~R - H : - : N, \
               - - L : - : L";
    }
  }
}
