/* all_inout: every cell has an inout pin, for the tests of jetway/char/synthesis.py */
library (case_all_inout) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (case_stage_e) {
    area : 40;
    pin (pred) {
      direction : inout;
    }
    pin (fire) {
      direction : output;
      function : "pred";
    }
  }
  cell (case_stage_f) {
    area : 40;
    pin (succ) {
      direction : inout;
    }
    pin (fire) {
      direction : output;
      function : "succ";
    }
  }
}
