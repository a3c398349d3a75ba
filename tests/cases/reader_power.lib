/* Hand-written for the reader test: ps, fF, mV and pW units, and power tables of every shape. */
library (reader_power) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1mV" ;
  leakage_power_unit : "1pW" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, ff) ;
  nom_voltage : 1800 ;
  nom_temperature : 25 ;
  operating_conditions (typical) {
    voltage : 1800 ;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time ;
    index_1 ("1, 2, 3") ;
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (made_up_buffer) {
    area : 3.75 ;
    dont_use : true ;
    pin (A) {
      direction : input ;
      capacitance : 1.25 ;
      internal_power () {
        rise_power (energy_3) {
          index_1 ("10, 100, 1000") ;
          values ("2000, 2500, 4000") ;
        }
        fall_power (scalar) {
          values ("1500") ;
        }
      }
    }
    pin (Z) {
      direction : output ;
      capacitance : 2.5 ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise (delay_2x3) {
          index_1 ("10, 1000") ;
          index_2 ("3, 10, 40") ;
          values ("21, 35, 90", \
                  "140, 150, 210") ;
        }
        rise_constraint (delay_2x3) {
          index_1 ("10, 1000") ;
          index_2 ("3, 10, 40") ;
          values ("1, 2, 3", "4, 5, 6") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        when : "A" ;
        rise_power (energy_2x2) {
          index_1 ("10, 1000") ;
          index_2 ("3, 40") ;
          values ("3000, 3100", "3200, 3300") ;
        }
      }
    }
  }
}
