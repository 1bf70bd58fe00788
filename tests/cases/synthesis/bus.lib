/* bus: a cell with a bus group, for the tests of jetway/char/synthesis.py */
library (case_bus) {
  time_unit : "1ns";
  cell (case_inv2) {
    bus (A) {
      bus_type : bus2;
      direction : inout;
    }
    pin (Y) {
      direction : output;
      function : "!A[0]";
    }
  }
}
