/* disable tables for tests/test_disable_bench.py, written by hand; the four corners of every cell_rise cell differ */
library (disable_fixture) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (sky130_fd_sc_hd__ebufn_4) {
    area : 11.26;
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0052;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.060, 0.061, 0.063", \
            "0.070, 0.072, 0.075", \
            "0.090, 0.094, 0.099" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.020, 0.020, 0.020", \
            "0.026, 0.026, 0.026", \
            "0.041, 0.041, 0.041" \
          );
        }
        rise_transition (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0");
        }
      }
    }
  }
}
