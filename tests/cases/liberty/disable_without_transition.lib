/* A disable arc with cell_rise and no rise_transition, which OpenSTA 3.1 reads with warning 1210 */
library (warn) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (invf) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (EN) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      timing () {
        related_pin : EN;
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (del_2_2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.5", "0.1, 0.6");
        }
      }
    }
  }
}
