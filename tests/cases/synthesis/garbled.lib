/* garbled: a direction without its colon, for the tests of jetway/char/synthesis.py */
library (case_garbled) {
  time_unit : "1ns";
  cell (case_inv) {
    pin (A) {
      direction input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
