/* Hand-written for the kit range tests: ns and pF, tables whose index ranges differ by edge. */
library (kit_range) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);

  /* placeholder indexes, as the kits write them */
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_own_index) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.3, 1.8");
    index_2 ("0.0015, 0.02, 0.25");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.01, 0.1");
    index_2 ("0.02, 0.5, 3");
  }
  lu_table_template (slew_only) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }

  /* rise tables start and end later than the fall tables */
  cell (rise_later) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.003, 0.03, 0.3");
          values ("0.1, 0.2, 0.3", \
                  "0.2, 0.3, 0.4", \
                  "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 2.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", \
                  "0.2, 0.3, 0.4", \
                  "0.3, 0.4, 0.5");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.003, 0.03, 0.3");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 2.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.003, 0.03, 0.3");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 2.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
      }
      /* power tables are narrower and must not count */
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.5, 1");
          index_2 ("0.005, 0.05, 0.1");
          values ("1, 2, 3", "1, 2, 3", "1, 2, 3");
        }
      }
    }
  }

  /* fall tables start and end later than the rise tables */
  cell (fall_later) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 2.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.003, 0.03, 0.3");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 2.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 2.5");
          index_2 ("0.003, 0.03, 0.3");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
    }
  }

  /* cell_rise takes both indexes from its template, cell_fall only index_2 */
  cell (template_index) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_own_index) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_own_index) {
          index_1 ("0.01, 0.3, \
1.6");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
    }
  }

  /* loads on index_1 and slews on index_2 */
  cell (swapped_axes) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_by_slew) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.004, 0.01, 0.08");
          index_2 ("0.05, 0.5, 2.5");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
    }
  }

  /* the disable arc counts only where its tables are indexed by slew and load */
  cell (disable_tabled) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 2.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.2");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
        }
        rise_transition (slew_only) {
          index_1 ("0.05, 0.1, 0.5");
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }

  /* a data arc indexed by slew alone can't be compared */
  cell (data_slew_only) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (slew_only) {
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }

  cell (scalar_only) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
      }
    }
  }
}
