/* A three-state driver's arcs for the Liberty reader's tests; each table has its own values. */
library (case_tristate) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.002, 0.02");
  }
  cell (case_tbuf) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!EN";
      capacitance : 0.005;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.101", \
                  "0.11, 0.111");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.201", \
                  "0.21, 0.211");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.301", \
                  "0.31, 0.311");
        }
        fall_transition (delay_2x2) {
          values ("0.4, 0.401", \
                  "0.41, 0.411");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          values ("0.5, 0.501", \
                  "0.51, 0.511");
        }
        rise_transition (delay_2x2) {
          values ("0.6, 0.601", \
                  "0.61, 0.611");
        }
        cell_fall (delay_2x2) {
          values ("0.7, 0.701", \
                  "0.71, 0.711");
        }
        fall_transition (delay_2x2) {
          values ("0.8, 0.801", \
                  "0.81, 0.811");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          values ("0.9, 0.901", \
                  "0.91, 0.911");
        }
        cell_fall (delay_2x2) {
          values ("1.1, 1.101", \
                  "1.11, 1.111");
        }
      }
    }
  }
}
