/************************************************************************
 Header in the style of the IHP sg13g2_stdcell Liberty files.
************************************************************************/
library (sg13g2_stdcell_typ_1p20V_25C) {
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : 1pW;
  pulling_resistance_unit : 1kohm;
  time_unit : 1ps;
  voltage_unit : 1mV;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;
  cell(sg13g2_ebufn_2) {
    area : 18.144;
  }
}
