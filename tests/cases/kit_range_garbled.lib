/* Hand-written for the kit range tests: the pin group of rise_later is never closed. */
library (kit_range_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }

  cell (rise_later) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.003, 0.03, 0.3");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
  }
}
