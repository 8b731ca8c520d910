/* A library cut short inside its cell */
library (cut) {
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
