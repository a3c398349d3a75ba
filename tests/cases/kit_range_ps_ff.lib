/* Hand-written for the kit range tests: cell rise_later of kit_range.lib in ps and fF. */
library ("kit_range_ps_ff") {
  delay_model : "table_lookup" ;
  time_unit : "1ps" ;
  voltage_unit : "1mV" ;
  capacitive_load_unit (1,ff) ;

  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }

  cell ("rise_later") {
    pin ("Z") {
      direction : "output" ;
      timing () {
        related_pin : "A" ;
        timing_type : "combinational" ;
        cell_rise ("delay_3x3") {
          index_1 ("20, 200, 2500") ;
          index_2 ("3, 30, 300") ;
          values ("100, 200, 300", "200, 300, 400", "300, 400, 500") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("10, 100, 2000") ;
          index_2 ("1, 10, 200") ;
          values ("100, 200, 300", "200, 300, 400", "300, 400, 500") ;
        }
      }
    }
  }
}
