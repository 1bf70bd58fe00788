/* one_line_cell: a cell group on one line, for the tests of jetway/char/synthesis.py */
library (case_one_line_cell) {
  time_unit : "1ns";
  cell (case_fill) { area : 2; }
  cell (case_inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
