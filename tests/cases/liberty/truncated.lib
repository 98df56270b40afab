/* A made-up one-cell library cut off after line 35: library, cell, pin, timing and cell_fall are
   still open. Read by tests/liberty_garbled.rs. */
library (truncated_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44");
  }
  cell (SMALLINV_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "8.1, 10.2", \
            "9.3, 11.4" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 10");
