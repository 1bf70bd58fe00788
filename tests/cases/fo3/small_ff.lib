/* small_ff: case_inv of small.lib in ps and fF, for the tests of jetway/kitlib.py */
library (small_ff) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 50, 200");
    index_2 ("1, 11, 31");
  }
  cell (case_inv) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_by_load) {
          values ("10, 30, 70", "20, 50, 100", "50, 90, 160");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 2;
    }
  }
}
