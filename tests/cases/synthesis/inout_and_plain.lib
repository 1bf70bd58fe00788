/* inout_and_plain: a cell with an inout pin, then a plain cell, for the tests of jetway/char/synthesis.py */
library (case_inout_and_plain) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (case_stage) {
    area : 40;
    pin (mc) {
      direction : input;
      capacitance : 0.002;
    }
    pin (pred) {
      direction : inout;
      capacitance : 0.003;
    }
    pin (fire) {
      direction : output;
      function : "mc";
    }
  }
  cell (case_inv) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
