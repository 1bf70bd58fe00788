/* three_state: a three-state buffer with an output pin, then a cell with an inout pin, for the tests of jetway/char/synthesis.py */
library (case_three_state) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (case_ebuf) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!EN";
    }
  }
  cell (case_stage) {
    area : 40;
    pin (succ) {
      direction : inout;
      capacitance : 0.003;
    }
    pin (fire) {
      direction : output;
      function : "succ";
    }
  }
}
