/* no_direction: a pin without a direction, for the tests of jetway/char/synthesis.py */
library (case_no_direction) {
  time_unit : "1ns";
  cell (case_inv) {
    pin (A) {
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
